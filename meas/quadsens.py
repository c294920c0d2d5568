# ----------------------------------------------------------------
# quadsens.py: quadrature sensitivities of the locked op235
# ----------------------------------------------------------------
# Runs edited copies of one op235 deck that `signoff sim ... op235 --corner tt` wrote
# (run.sp and cells.spice, the drawn core's netlist inside) and prints core_delta_deg
# for each: tank inductance skew, a device's threshold, length, width or mobility step,
# capacitance on a tank node, the input frequency, a mismatch sample with one device group
# left in. A threshold step is a source in series with the gate: +dv raises |Vt| of either
# type. A mobility step runs the device on a copy of the kit's subcircuit whose factuo, 1 in
# the kit's nominal models, is the step's factor: the parameter the kit's mismatch draws;
# its delvto likewise (dvto, the kit's own threshold step).

from __future__ import annotations

import argparse
import datetime
import json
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
# a second kick into qp, a quarter period at f/2 before (Q leads) or after the kick into ip
for _name, _at in (("qearly", "-21p"), ("qlate", "+21p")):
    LEVERS[_name] = [("run", r"\bkip=1m kqp=0 ", "kip=1m kqp=1m "),
                     ("run", r"^ikqp 0 xdut\.qp pwl\(.*\)$",
                      f"ikqp 0 xdut.qp pwl(0 0 {{tkick{_at}}} 0 {{tkick{_at}+1p}} {{kqp}} "
                      f"{{tkick{_at}+21p}} {{kqp}} {{tkick{_at}+22p}} 0)")]
LEVERS["kickqn"] = [("run", r"\bkip=1m kqp=0 ", "kip=0 kqp=-1m ")]
LEVERS["tail5_rtank3k"] = LEVERS["tail5"] + LEVERS["rtank3k"]
LEVERS["res300p_rtank2k"] = LEVERS["res300p"] + LEVERS["rtank2k"]
LEVERS["res300p_tail5_rtank3k"] = LEVERS["res300p"] + LEVERS["tail5_rtank3k"]


# ---- deck edits ----
def kit_models():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"


def mobility_subckt(model):
    """The kit's nominal subcircuit of model as MODEL_du, factuo and delvto parameters."""
    text = (kit_models() / "sg13g2_moslv_mod.lib").read_text()
    m = re.search(rf"^\.subckt {model} .*?^\.ends\b[^\n]*$", text, flags=re.M | re.S)
    if not m:
        raise ValueError(f"no subcircuit {model} in the kit")
    sub = m.group(0)
    for par, new in (("factuo=1", "factuo=fu"), ("delvto=0", "delvto=dvto")):
        sub, n = re.subn(rf"\b{par}\b", new, sub)
        if n < 1:
            raise ValueError(f"no {par} in {model}")
    sub = re.sub(rf"^\.subckt {model} (.*)$", rf".subckt {model}_du \1\n+ fu=1 dvto=0", sub,
                 count=1, flags=re.M)
    sub = re.sub(r"^\.ends\b.*$", f".ends {model}_du", sub, flags=re.M)
    return sub.replace(".include sg13g2_moslv_parm.lib",
                       f".include {kit_models() / 'sg13g2_moslv_parm.lib'}")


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
    done, copies = set(), []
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
            if kind in ("dl", "dw"):
                p = kind[1]
                tok = [re.sub(rf"^{p}=([\d.]+)u$",
                              lambda m: f"{p}={float(m.group(1)) + val * 1e-3:.5f}u", t)
                       for t in tok]
            elif kind in ("du", "dvto"):
                if v.get("seed") is not None:
                    raise ValueError("a kit parameter step runs on the nominal models")
                copies += [model] if model not in copies else []
                tok[k] = f"{model}_du"
                tok.append(f"fu={1 + val / 100:.7f}" if kind == "du" else f"dvto={val}m")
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
    out += [mobility_subckt(model) for model in copies]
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
    if which == "muw":
        # every term of the eight devices of 25.3, mobility and width at the kit's sigma;
        # with a lever (a reversed start) a pair's and a mixer's terms and S on that start
        sub = LEVERS[lever] if lever else []
        pre = f"{lever}_" if lever else ""
        out[f"{pre}base"] = {"sub": sub}
        out[f"{pre}Q-0.1"] = {"sub": sub, "lskew": {"Q": -0.1}}
        devs = ("XNI1a", "XPM1a") if lever else ("XNI1a", "XNI2a", "XNQ1a", "XNQ2a",
                                                 "XPM1a", "XPM2a", "XPM3a", "XPM4a")
        for d in devs:
            su = SIG_U["N" if d.startswith("XN") else "P"]
            ks = (1, -1, 4) if d in ("XNI1a", "XPM1a") and not lever else (1,)
            for k in ks:
                out[f"{pre}{d}_du{k:+d}s"] = {"sub": sub, "dev": [(d, "du", k * su)]}
                out[f"{pre}{d}_dw{k:+d}s"] = {"sub": sub, "dev": [(d, "dw", k * SIG_W)]}
            if not lever and d in ("XNI1a", "XPM1a"):
                out[f"{d}_dvto5"] = {"dev": [(d, "dvto", 5)]}
            out[f"{pre}{d}_dvt5"] = {"sub": sub, "dev": [(d, "dvt", 5)]}
            out[f"{pre}{d}_dl2"] = {"sub": sub, "dev": [(d, "dl", 2)]}
        if not lever:
            out["XNI1a_du0"] = {"dev": [("XNI1a", "du", 0)]}     # the copy at factuo=1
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
SIG_U = {"N": 0.5 / math.sqrt(2 * 2 * 0.13), "P": 0.33 / math.sqrt(2 * 2 * 0.13)}   # % factuo
SIG_W = 4.0                                                                          # nm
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


# ---- a sample's draws ----
DRAWN = ("delvto", "factuo", "w", "l")


def draws_deck(text, seed):
    """The sample's deck, printing its core devices' drawn parameters and running nothing."""
    text = edit_run(text, {"seed": seed})
    shows = "\n".join(f"show n.xdut.xcore.{d.lower()}.nsg13_lv_{'n' if d[1] == 'N' else 'p'}mos"
                      f" : {' '.join(DRAWN)}" for d in CORE_DEVS)
    text, n = re.subn(r"^\.control\n.*?^\.endc", f".control\n{shows}\n.endc", text,
                      flags=re.M | re.S)
    if n != 1:
        raise ValueError("no control block")
    return text


def read_draws(base, folder, seed, group="all"):
    """Each core device's drawn delvto (V), factuo, w and l (m) of sample seed."""
    run = folder / f"draws_{group}_s{seed}"
    run.mkdir(parents=True, exist_ok=True)
    kit = kit_models().parent / ".spiceinit"
    (run / ".spiceinit").write_text(kit.read_text() + "set num_threads=1\n")
    (run / "run.sp").write_text(draws_deck((base / "run.sp").read_text(), seed))
    (run / "cells.spice").write_text(edit_cells((base / "cells.spice").read_text(),
                                                {"group": group}))
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2")).stdout
    return parse_show(log)


def parse_show(log):
    vals = {}
    for ln in log.splitlines():
        tok = ln.split()
        if len(tok) >= 2 and tok[0] in DRAWN + ("device",):
            vals.setdefault(tok[0], []).extend(tok[1:])
    name = {d.lower(): d for d in CORE_DEVS}
    devs = [name[d.split(".")[3]] for d in vals.get("device", [])]
    return {d: {k: float(vals[k][i]) for k in DRAWN} for i, d in enumerate(devs)}


NOMINAL = {"delvto": 0.0, "factuo": 1.0, "w": 2e-6, "l": 0.13e-6}


def sensitivities(figs, pre=""):
    """Degrees of core_delta per unit of each drawn parameter (V, 1, m, m) of every core
    device, from its group's finger a; the kit's delvto takes the gate source's figure with
    the sign the dvto runs read; a start without its own partners' runs takes normal's ratio."""
    def d(run, p=pre):
        return figs[f"{p}{run}"]["core_delta_deg"] - figs[f"{p}base"]["core_delta_deg"]
    per = {}
    for a in ("XNI1a", "XNI2a", "XNQ1a", "XNQ2a", "XPM1a", "XPM2a", "XPM3a", "XPM4a"):
        t = "N" if a.startswith("XN") else "P"
        ref = "XNI1a" if t == "N" else "XPM1a"
        sgn = np.sign(d(f"{ref}_dvto5", "") / d(f"{ref}_dvt5", ""))
        units = {"delvto": ("dvt5", sgn * 5e-3), "factuo": ("du+1s", SIG_U[t] / 100),
                 "w": ("dw+1s", SIG_W * 1e-9), "l": ("dl2", 2e-9)}
        for k, (run, unit) in units.items():
            if f"{pre}{a}_{run}" in figs:
                per[(a, k)] = d(f"{a}_{run}") / unit
            else:
                per[(a, k)] = d(f"{ref}_{run}") / unit * (
                    d(f"{a}_{run}", "") / d(f"{ref}_{run}", ""))
    return {(dev, k): per[(dev[:-1] + "a", k)] for dev in CORE_DEVS for k in DRAWN}


def predict(draws, sens):
    """The linear prediction of a sample's change of core_delta from its core draws."""
    return sum(sens[(dev, k)] * (x[k] - NOMINAL[k]) for dev, x in draws.items() for k in DRAWN)


# ---- a set's spread ----
def figures_of(folder):
    """{sample: figures} of a signoff sim sample folder or a quadsens results.txt."""
    out = {}
    for post in sorted(Path(folder).glob("spec/*/*_sample_*/post.log")):
        fig = dict(ln.split(" = ") for ln in post.read_text().splitlines() if " = " in ln)
        out[post.parent.name] = {k: float(x) for k, x in fig.items()}
    res = Path(folder) / "results.txt"
    if res.exists():
        for ln in res.read_text().splitlines():
            tok = ln.split()
            if "error" not in tok:
                out[tok[0]] = {k: float(x) for k, x in (t.split("=") for t in tok[1:])}
    return out


def spread(x):
    """n, mean, sigma, excess kurtosis of x."""
    x = np.asarray(x, float)
    m, sd = x.mean(), x.std(ddof=1)
    kurt = np.mean((x - m) ** 4) / np.mean((x - m) ** 2) ** 2 - 3
    return len(x), m, sd, kurt


def stats_lines(figs, key="phase_err_deg"):
    """The spread of key over all samples and over each start (the core's sign of Q - I)."""
    lines = []
    for label, sel in (("all", lambda f: True), ("normal", lambda f: f["core_delta_deg"] < 0),
                       ("reversed", lambda f: f["core_delta_deg"] > 0)):
        x = [f[key] for f in figs.values()
             if not math.isnan(f.get(key, math.nan) + f.get("core_delta_deg", math.nan))
             and sel(f)]
        if len(x) > 2:
            n, m, sd, k = spread(x)
            lines.append(f"{label} n={n} mean={m:.4g} sigma={sd:.4g} kurtosis={k:.3g}")
    worst = sorted(((n, f) for n, f in figs.items() if key in f),
                   key=lambda kv: -abs(kv[1][key]))[:5]
    lines.append("largest " + " ".join(f"{name}={f[key]:.3g}" for name, f in worst))
    return lines


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("base", help="op235 run folder at tt: run.sp and cells.spice")
    ap.add_argument("out", nargs="?", default="build/quadsens/work", help="work folder")
    ap.add_argument("--set", default="all")
    ap.add_argument("--only", default="", help="regex on variant names")
    ap.add_argument("--lever", default="", help="mc: a development lever; group: a group")
    ap.add_argument("--seeds", default="1-30", help="mc, rank: FIRST-LAST")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("ADDIVQ_JOBS", "4")))
    ap.add_argument("--record", help="also write the lines here, under a banner")
    ap.add_argument("--key", default="phase_err_deg", help="stats: the figure")
    ap.add_argument("--sens", help="draws: the work folder of set muw (both starts)")
    ap.add_argument("--samples", help="draws: the signoff sim folder of those seeds")
    args = ap.parse_args()
    if args.set == "stats":                     # base: a sample folder or a work folder
        print("\n".join(stats_lines(figures_of(args.base), args.key)))
        return 0
    if args.set == "draws":                     # against the samples of --samples
        return draws_main(Path(args.base), Path(args.out), args)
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


def draws_main(base, out, args):
    """Each sample's change of core_delta against the sum of its single-device terms."""
    a, b = map(int, args.seeds.split("-"))
    figs, sens = figures_of(args.samples), figures_of(args.sens)
    # no reversed start at nominal: reversed samples take normal's terms with the mixers'
    # turned (doc/failures.md, 25.7), about their mean
    pred = sensitivities(sens)
    out.mkdir(parents=True, exist_ok=True)
    group = args.lever or "all"                 # the samples' group run, if any
    kept = out / f"draws_{group}.json"          # the draws read before, if any
    drawn = {int(k): x for k, x in json.loads(kept.read_text()).items()} if kept.exists() else {}
    todo = [k for k in range(a, b + 1) if k not in drawn]
    with ThreadPoolExecutor(args.jobs) as pool:
        drawn.update(zip(todo, pool.map(lambda k: read_draws(base, out, k, group), todo)))
    kept.write_text(json.dumps(drawn))
    drawn = {k: drawn[k] for k in range(a, b + 1)}
    terms = [(g, q) for g in ("XNI", "XNQ", "XPM") for q in DRAWN]
    rows = {"normal": [], "reversed": []}
    for k, dr in drawn.items():
        fig = figs.get(next((n for n in figs if n.endswith((f"_{k}", f"_s{k}"))), ""), {})
        if len(dr) != len(CORE_DEVS) or math.isnan(fig.get("core_delta_deg", math.nan)):
            print(f"s{k} no draws or no core quadrature")
            continue
        start = "normal" if fig["core_delta_deg"] < 0 else "reversed"
        parts = [predict({d: x for d, x in dr.items() if d.startswith(g)},
                         {(d, p): (x if p == q else 0.0) for (d, p), x in pred.items()})
                 for g, q in terms]
        turn = [-1 if start == "reversed" and g == "XPM" else 1 for g, _ in terms]
        rows[start].append((k, fig["core_delta_deg"], np.dot(turn, parts), *parts))
    for start, r in rows.items():
        if len(r) < 3:
            continue
        r = np.array(r)
        got, lin = r[:, 1], r[:, 2]
        got = got - (sens["base"]["core_delta_deg"] if start == "normal"
                     else got.mean() - lin.mean())
        for k, g, x in zip(r[:, 0], got, lin):
            print(f"s{k:.0f} {start} change={g:.4f} linear={x:.4f} rest={g - x:.4f}")
        slope, corr = np.polyfit(lin, got, 1)[0], np.corrcoef(lin, got)[0, 1]
        print(f"{start} n={len(r)} sigma change={got.std(ddof=1):.4f} linear="
              f"{lin.std(ddof=1):.4f} rest={(got - lin).std(ddof=1):.4f} "
              f"slope={slope:.3f} corr={corr:.3f}")
        if len(r) < 2 * len(terms):
            continue
        # each group's and kind's term refitted: 1 where normal's terms hold
        m = np.column_stack([r[:, 3:], np.ones(len(r))])
        coef = np.linalg.lstsq(m, got, rcond=None)[0]
        print(f"{start} refit " + " ".join(f"{g}.{q}={c:.2f}" for (g, q), c in zip(terms, coef))
              + f" rest={np.std(got - m @ coef, ddof=len(coef)):.4f}")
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
