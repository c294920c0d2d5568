# ----------------------------------------------------------------
# quadsens.py: quadrature sensitivities of the locked op235
# ----------------------------------------------------------------
# Runs edited copies of one op235 deck that `signoff sim ... op235 --corner tt` wrote
# (run.sp and cells.spice, the drawn core's netlist inside) and prints core_delta_deg
# for each: tank inductance skew, a device's threshold or length step, capacitance on a
# tank node, the input frequency, a mismatch sample with one device group left in.
# A threshold step is a source in series with the gate: +dv raises |Vt| of either type.

from __future__ import annotations

import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.divider import measure
from meas.spice import run_ngspice

STOP = 14e-9                     # as benches/op235.sp
F_IN = 23.5e9
L_TANK = "450p"                  # ip/addivq.sp's tank inductors
TANKS = {"I": ("xlip", "xlin"), "Q": ("xlqp", "xlqn")}
KIT = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rsil", "rhigh")
EXTRA = ["v(xdut.cs)", "v(xdut.gp)", "v(xdut.gn)"]
# mismatch groups: (subcircuit, instance pattern)
GROUPS = {
    "pairs": [("addivq_core", r"XN[IQ]")],
    "mixers": [("addivq_core", r"XPM")],
    "bufseq": [("addivq_buf", r"."), ("addivq_seq", r".")],
    "switches": [("addivq_core", r"XB.*_XS")],
    "mims": [("addivq_core", r"XC|XB.*_XC")],
}
GROUPS["core"] = GROUPS["pairs"] + GROUPS["mixers"]
RANKED = ("pairs", "mixers", "bufseq", "switches", "mims")

# a common-mode-only load on both tanks: R in series with 1 pF against each tank's mean
CM = "\n".join(f"e{t} m{t} 0 value={{(v({p})+v({n}))/2}}\nc{t} m{t} x{t} 1p\nr{t} x{t} y{t} RCM\n"
               f"v{t} y{t} 0 0\nf{t}p {p} 0 v{t} 0.5\nf{t}n {n} 0 v{t} 0.5"
               for t, p, n in (("cmi", "ip", "in"), ("cmq", "qp", "qn"))) + "\n.ends addivq"
# development levers: edits of the deck (not the design)
LEVERS = {
    "tail7": [("cells", r"^(XNT .* m=)60 ", r"\g<1>70 ")],
    "res100p": [("run", r"^(xlres .*l=)400p", r"\g<1>100p")],
    "res1600p": [("run", r"^(xlres .*l=)400p", r"\g<1>1600p")],
    "rtank2k": [("run", r"^\.ends addivq", "rqi ip in 2k\nrqq qp qn 2k\n.ends addivq")],
    "tail5": [("cells", r"^(XNT .* m=)60 ", r"\g<1>50 ")],
    "tail5.5": [("cells", r"^(XNT .* m=)60 ", r"\g<1>55 ")],
    "rtank3k": [("run", r"^\.ends addivq", "rqi ip in 3k\nrqq qp qn 3k\n.ends addivq")],
    "rtank1.5k": [("run", r"^\.ends addivq", "rqi ip in 1.5k\nrqq qp qn 1.5k\n.ends addivq")],
    "res300p": [("run", r"^(xlres .*l=)400p", r"\g<1>300p")],
    "res150p": [("run", r"^(xlres .*l=)400p", r"\g<1>150p")],
    "res200p": [("run", r"^(xlres .*l=)400p", r"\g<1>200p")],
    "res250p": [("run", r"^(xlres .*l=)400p", r"\g<1>250p")],
    "res550p": [("run", r"^(xlres .*l=)400p", r"\g<1>550p")],
    "cm50": [("run", r"^\.ends addivq", CM.replace("RCM", "50"))],
    "cm200": [("run", r"^\.ends addivq", CM.replace("RCM", "200"))],
}
LEVERS["tail5_rtank3k"] = LEVERS["tail5"] + LEVERS["rtank3k"]
LEVERS["res300p_rtank2k"] = LEVERS["res300p"] + LEVERS["rtank2k"]
LEVERS["res300p_tail5_rtank3k"] = LEVERS["res300p"] + LEVERS["tail5_rtank3k"]


# ---- deck edits ----
def _set_param(text, name, value):
    return re.sub(rf"(\.param\b.*?\b{name}=)\S+", rf"\g<1>{value}", text, count=1)


def _subs(text, v, where):
    for file, pat, rep in v.get("sub", []):
        if file != where:
            continue
        text, n = re.subn(pat, rep, text, flags=re.M)
        if n < 1:
            raise ValueError(f"no match for {pat!r} in {file}")
    return text


def edit_run(text, v):
    text = _subs(text, v, "run")
    if "finj" in v:
        text = _set_param(text, "finj", f"{v['finj']:.6g}")
    for tank, skew in v.get("lskew", {}).items():
        for inst in TANKS[tank]:
            pat = rf"^({inst}\s.*\bl=){L_TANK}"
            text, n = re.subn(pat, rf"\g<1>{{{L_TANK}*{1 + skew / 100:.8f}}}", text,
                              count=1, flags=re.M)
            if n != 1:
                raise ValueError(f"no tank inductor {inst}")
    caps = "".join(f"cqs{k} {node} 0 {ff}f\n" for k, (node, ff) in enumerate(v.get("caps", [])))
    if "seed" in v:
        text = re.sub(r"^(\.lib \S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+?)(_mismatch)?$",
                      r"\1_mismatch", text, flags=re.M)
        text = re.sub(r"^\.option seed=\d+", f".option seed={v['seed']}", text, flags=re.M)
    text = text.replace("\n.tran", "\n" + caps + ".save " + " ".join(EXTRA) + "\n.tran", 1)
    text = re.sub(r"^(write op235\.raw .*)$", r"\1 " + " ".join(EXTRA), text, count=1,
                  flags=re.M)
    return text


def _model_index(tok):
    for k, t in enumerate(tok):
        if t in KIT:
            return k
    return -1


def edit_cells(text, v):
    text = _subs(text, v, "cells")
    lines, out, sub = text.splitlines(), [], ""
    steps = v.get("dev", [])
    keep = GROUPS[v["group"]] if v.get("group", "all") != "all" else None
    done = set()
    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            sub = tok[1]
        k = _model_index(tok) if tok and tok[0][0] in "xX" else -1
        if k < 0:
            out.append(line)
            continue
        name, model = tok[0], tok[k]
        for inst, kind, val in steps:
            if not re.fullmatch(inst, name) or sub != "addivq_core":
                continue
            done.add(inst)
            if kind == "dl":
                tok = [re.sub(r"^l=([\d.]+)u$",
                              lambda m: f"l={float(m.group(1)) + val * 1e-3:.5f}u", t)
                       for t in tok]
            elif kind == "dvt":
                sgn = -1 if model == "sg13_lv_nmos" else 1
                gate = f"dvt_{name}"
                out.append(f"vdvt_{name} {gate} {tok[2]} {sgn * val}m")
                tok[2] = gate
        if keep is not None and not any(sub == s and re.match(p, name) for s, p in keep):
            tok.append("mm_ok=0")
        out.append(" ".join(tok))
    missing = {inst for inst, _, _ in steps} - done
    if missing:
        raise ValueError(f"no device {sorted(missing)}")
    return "\n".join(out) + "\n"


# ---- one run ----
def harmonic(t, x, f, stop, window=2e-9):
    """Complex amplitude of x at f over the last window (phase in rad, cosine ref)."""
    sel = t >= stop - window
    tl, xl = t[sel], x[sel]
    w = np.exp(-2j * math.pi * f * tl)
    dt = np.gradient(tl)
    return 2 * np.sum(xl * w * dt) / np.sum(dt)


def run_one(base, folder, name, v):
    run = folder / name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    # the kit's .spiceinit (its OSDI models; PDK=ihp-sg13g2), one thread a run
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (run / ".spiceinit").write_text(kit.read_text() + "set num_threads=1\n")
    (run / "run.sp").write_text(edit_run((base / "run.sp").read_text(), v))
    (run / "cells.spice").write_text(edit_cells((base / "cells.spice").read_text(), v))
    f_in = v.get("finj", F_IN)
    res = run_ngspice("run.sp", run, "op235.raw", stop=STOP, log_path="run.log")
    if not res.ok:
        return name, {"error": res.reason}
    raw = res.raw
    fig = measure(raw, f_in, STOP, 1.2)
    if fig["status"] == "error":
        return name, {"error": fig["reason"]}
    t, f0 = raw.time, f_in / 2
    vi = raw.vec("v(xdut.ip)") - raw.vec("v(xdut.in)")
    vq = raw.vec("v(xdut.qp)") - raw.vec("v(xdut.qn)")
    cmi = 0.5 * (raw.vec("v(xdut.ip)") + raw.vec("v(xdut.in)"))
    cs = raw.vec("v(xdut.cs)")
    hi, hq = harmonic(t, vi, f0, STOP), harmonic(t, vq, f0, STOP)
    c2 = harmonic(t, cs, f_in, STOP)
    m2 = harmonic(t, cmi, f_in, STOP)
    ref2 = hi ** 2 / abs(hi)          # the I tank's 2f phase
    gate = harmonic(t, raw.vec("v(xdut.gp)") - raw.vec("v(xdut.gn)"), f_in, STOP)
    # the LO's phase against the tanks' sum phase: the mixers' injection angle
    inj = math.degrees(np.angle(gate / (hi * hq / abs(hi * hq))))
    fig.update({"amp_i_mv": 1e3 * abs(hi) / 2, "amp_q_mv": 1e3 * abs(hq) / 2,
                "cs2f_mv": 1e3 * abs(c2), "cs2f_deg": math.degrees(np.angle(c2 / ref2)),
                "cmi2f_mv": 1e3 * abs(m2), "gate_mv": 1e3 * abs(gate) / 2, "sum_deg": inj})
    shutil.rmtree(run) if os.environ.get("QUADSENS_KEEP") is None else None
    return name, fig


# ---- variant sets ----
def variants(which, lever="", seeds=range(1, 31)):
    out = {}
    if which == "mc":
        sub = LEVERS[lever] if lever else []
        for seed in seeds:
            out[f"{lever or 'base'}_s{seed}"] = {"sub": sub, "seed": seed}
    if which == "sheet":
        out["base"] = {}
        for tank in "IQ":
            out[f"{tank}+0.1"] = {"lskew": {tank: 0.1}}
            out[f"{tank}-0.1"] = {"lskew": {tank: -0.1}}
        for name, caps in (("cap_ip1f", [("xdut.ip", 1)]), ("cap_qp1f", [("xdut.qp", 1)]),
                           ("cap_iboth1f", [("xdut.ip", 1), ("xdut.in", 1)]),
                           ("cap_qboth1f", [("xdut.qp", 1), ("xdut.qn", 1)])):
            out[name] = {"caps": caps}
        out["grad_I1mV"] = {"dev": [(r"XNI\d\w", "dvt", 1)]}
        out["grad_Q1mV"] = {"dev": [(r"XNQ\d\w", "dvt", 1)]}
        for d in ("XNI1a", "XPM1a"):
            out[f"{d}_dvt5"] = {"dev": [(d, "dvt", 5)]}
            out[f"{d}_dl2"] = {"dev": [(d, "dl", 2)]}
    if which in ("skew", "all"):
        out["base"] = {}
        for s in (0.05, 0.1, 0.2):
            for tank in "IQ":
                out[f"{tank}{s:+g}"] = {"lskew": {tank: s}}
                out[f"{tank}{-s:+g}"] = {"lskew": {tank: -s}}
    if which in ("range", "all"):
        for f in (22.75e9, 23.0e9, 23.25e9, 23.5e9, 23.75e9, 24.0e9):
            out[f"f{f / 1e9:g}"] = {"finj": f}
            out[f"f{f / 1e9:g}_Q-0.1"] = {"finj": f, "lskew": {"Q": -0.1}}
    if which in ("device", "all"):
        for d in ("XNI1a", "XNI2a", "XNQ1a", "XNQ2a", "XPM1a", "XPM2a", "XPM3a", "XPM4a"):
            out[f"{d}_dvt5"] = {"dev": [(d, "dvt", 5)]}
            out[f"{d}_dl2"] = {"dev": [(d, "dl", 2)]}
        out["cap_ip1f"] = {"caps": [("xdut.ip", 1)]}
        out["cap_qp1f"] = {"caps": [("xdut.qp", 1)]}
        out["cap_iboth1f"] = {"caps": [("xdut.ip", 1), ("xdut.in", 1)]}
        out["cap_qboth1f"] = {"caps": [("xdut.qp", 1), ("xdut.qn", 1)]}
        out["grad_I1mV"] = {"dev": [(r"XNI\d\w", "dvt", 1)]}
        out["grad_Q1mV"] = {"dev": [(r"XNQ\d\w", "dvt", 1)]}
    if which in ("lever", "levdev"):
        levers = dict(LEVERS)
        levers["base"] = []
        for k, sub in levers.items():
            out[k] = {"sub": sub}
            out[f"{k}_Q-0.1"] = {"sub": sub, "lskew": {"Q": -0.1}}
            if which == "levdev":
                for d in ("XNI1a", "XPM1a"):
                    out[f"{k}_{d}_dvt5"] = {"sub": sub, "dev": [(d, "dvt", 5)]}
                    out[f"{k}_{d}_dl2"] = {"sub": sub, "dev": [(d, "dl", 2)]}
    if which in ("null",):
        for d in ("XNI1a", "XPM1a"):
            for s in (-0.1, -0.05, 0.05, 0.1):
                for tank in "IQ":
                    out[f"{d}_dvt5_{tank}{s:+g}"] = {"dev": [(d, "dvt", 5)],
                                                     "lskew": {tank: s}}
    if which == "superpos":
        for k in seeds:
            out[f"superpos_{k}"] = {"dev": superpos_draw(k)}
    if which == "group":
        for seed in seeds:
            out[f"{lever}_s{seed}"] = {"group": lever, "seed": seed}
    if which in ("rank",):
        out["all_s1"] = {"group": "all", "seed": 1}     # signoff's sample 1
        for g in RANKED:
            for seed in seeds:
                out[f"{g}_s{seed}"] = {"group": g, "seed": seed}
    return out


# kit's mismatch, one draw an instance of 2 x 2 um (m=2), L = 0.13 um (doc/failures.md, 25)
SIG_VT = {"N": 3.9 / math.sqrt(2 * 2 * 0.13), "P": 2.2 / math.sqrt(2 * 2 * 0.13)}   # mV
SIG_L = 2.0                                                                          # nm
CORE_DEVS = ([f"XN{s}{k}{f}" for s in "IQ" for k in "12" for f in "abcdefgh"] +
             [f"XPM{k}{f}" for k in "1234" for f in "abcdef"])


def superpos_draw(k):
    """Threshold and length steps of every pair and mixer device, drawn as the kit draws."""
    rng = np.random.default_rng(k)
    steps = []
    for d in CORE_DEVS:
        sv = SIG_VT["N" if d.startswith("XN") else "P"]
        steps += [(d, "dvt", round(float(rng.normal(0, sv)), 4)),
                  (d, "dl", round(float(rng.normal(0, SIG_L)), 4))]
    return steps


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("base", help="op235 run folder at tt: run.sp and cells.spice")
    ap.add_argument("out", help="work folder")
    ap.add_argument("--set", default="all")
    ap.add_argument("--only", default="", help="regex on variant names")
    ap.add_argument("--lever", default="", help="mc: a development lever; group: a group")
    ap.add_argument("--seeds", default="1-30", help="mc, rank: FIRST-LAST")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("ADDIVQ_JOBS", "4")))
    ap.add_argument("--record", help="also write the lines here, under a banner")
    args = ap.parse_args()
    base, out = Path(args.base), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    a, b = map(int, args.seeds.split("-"))
    todo = {k: v for k, v in variants(args.set, args.lever, range(a, b + 1)).items()
            if re.search(args.only, k)}
    keys = ["core_delta_deg", "phase_err_deg", "drift_deg", "swing_mv", "amp_i_mv",
            "amp_q_mv", "cs2f_mv", "cs2f_deg", "cmi2f_mv", "gate_mv", "sum_deg"]
    bad, lines = 0, []
    with ThreadPoolExecutor(args.jobs) as pool, open(out / "results.txt", "a") as log:
        futs = [pool.submit(run_one, base, out, k, v) for k, v in todo.items()]
        for fu in futs:
            name, fig = fu.result()
            if "error" in fig:
                line = f"{name} error {fig['error']}"
                bad += 1
            else:
                line = name + " " + " ".join(f"{k}={fig.get(k, math.nan):.7g}" for k in keys)
            print(line, flush=True)
            lines.append(line)
            log.write(line + "\n")
            log.flush()
    if bad:
        return 1
    if args.record:
        unlocked = unrecordable(lines)
        if unlocked:
            print(f"quadsens: not recorded, no core quadrature in {unlocked}", file=sys.stderr)
            return 1
        Path(args.record).write_text(record_text(args.set, lines))
    return 0


def unrecordable(lines):
    """Runs whose core did not lock: an unlocked core prints nan."""
    return [ln.split()[0] for ln in lines if "core_delta_deg=nan" in ln.split()]


def record_text(which, lines):
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                         text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    day = datetime.date.today().isoformat()
    head = ["# " + "-" * 64, "# quadsens.txt: recorded quadrature sensitivities", "# " + "-" * 64,
            f"# Generated by meas/quadsens.py (make quadsens, set {which}); do not edit.",
            f"# run: op235 at tt, commit {rev}{' with local changes' if dirty else ''}, {day}",
            "# Each line: the run's name, then core_delta_deg (Q - I) and its other figures."]
    return "\n".join(head + lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
