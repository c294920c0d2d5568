# ----------------------------------------------------------------
# d4core.py: divide-by-four injection mechanisms on the core bench
# ----------------------------------------------------------------
# Design review D17: one band's locking range (input GHz) and the free-running
# amplitude, for injection into cs and for switches across the tanks (two widths).
# A point counts as locked only in quadrature: a cs injection can lock I and Q in
# antiphase (doc/failures.md, 21). A failed run prints nan for every figure and exits 1.

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.ilfd import judge, quad_delta_deg
from meas.lockrun import env, parallel, run_deck
from meas.model import rising_frequency
from meas.raw import RawError
from meas.spice import SimError, nan_figures, print_figures

BAND = 1                   # nearest 23.5 GHz of input
STOP = 20e-9               # s: a narrow range locks slowly
FREE_STOP = 12e-9          # s: at slow_hot the tails reach their current near 7 ns
WINDOW = 2e-9              # s: the divider's lock criterion
AMP_FLOOR = 0.05           # V differential
QUAD_TOL = 10              # deg: Q - I further from +-90 deg is no quadrature lock
STEPS = 4                  # bisections an edge: 25 MHz in 0.4 GHz
GROW = 3                   # bracket doublings while the widest offset locks
# mechanism: (switch width or 0 for cs injection, widest offset tried in input Hz, core
# parameters, 2f resonator); cs: the core as drawn up (48u injection devices), cs16 with
# 16u ones, csr with half the resonator's inductance
MECHANISMS = {"cs": (0, 0.4e9, "", "0.8n"), "cs16": (0, 0.4e9, "wj=16u nj=4 ntail=20", "0.8n"),
              "csr": (0, 0.4e9, "", "0.4n"),
              "sw12": (12e-6, 0.4e9, "", "0.8n"), "sw24": (24e-6, 0.4e9, "", "0.8n")}
TRIES = 3                  # centre guesses: 4 f0, then 4 x each pulled frequency
SAVED = "v(ip) v(in) v(qp) v(qn) v(gp) v(gn) i(vtk)"


def therm(band):
    """t2 t1 t0 levels of a band: 0 = all units on."""
    return [int(band <= k) for k in (0, 1, 2)]


def deck(e, mech, finj, ainj, stop):
    """The core bench: bias, injection amplifier, core, tanks, four buffers at 50 fF."""
    wsw, _, params, lres = MECHANISMS[mech]
    t = therm(BAND)
    # cs: the amplifier drives the core's gp gn; switches: the core's gates held at vbm
    cg = "gp gn" if wsw == 0 else "vbm vbm"
    lines = [
        f"addivq4 core bench: {mech}, {finj / 1e9:.4f} GHz",
        f".include {e['header']}", f".include {e['netlist']}",
        f".param vdd={e['vdd']}",
        "vdd vdd 0 pwl(0 0 200p {vdd})", "vss vss 0 0",
        "vref vref 0 pwl(0 0 200p {vdd})", "iref vref iref pwl(0 0 200p 100u)",
        f"vt2 t2 0 {e['vdd'] * t[0]}", f"vt1 t1 0 {e['vdd'] * t[1]}", f"vt0 t0 0 {e['vdd'] * t[2]}",
        f"vtb2 tb2 0 {e['vdd'] * (1 - t[0])}", f"vtb1 tb1 0 {e['vdd'] * (1 - t[1])}",
        f"vtb0 tb0 0 {e['vdd'] * (1 - t[2])}",
        f"vsp sp 0 sin(0 {ainj} {finj:.6e})", f"vsn sn 0 sin(0 {-ainj} {finj:.6e})",
        "rsp sp inp 50", "rsn sn inn 50",
        "xbias iref vbt vbn vbc vbm vcmi vdd vss addivq_bias vbm_ua=4",
        "xinj inp inn gp gn vcmi vbm vbn vbc vdd vss addivq_inj",
        f"xcore ip in qp qn {cg} vbt t2 t1 t0 tb2 tb1 tb0 vdd vss cs td addivq4_core {params}",
        "vtk vdd vt 0",
        "xlip vt ip addivq_ind l=1.2n fq=6e9", "xlin vt in addivq_ind l=1.2n fq=6e9",
        "xlqp vt qp addivq_ind l=1.2n fq=6e9", "xlqn vt qn addivq_ind l=1.2n fq=6e9",
        f"xlres cs td addivq_ind l={lres}",
        "cwip ip vss 20f", "cwin in vss 20f", "cwqp qp vss 20f", "cwqn qn vss 20f",
        "xb1 ip in o1p o1n vdd vss vbn vdd vss addivq_buf",
        "xb2 ip in o2p o2n vdd vss vbn vdd vss addivq_buf",
        "xb3 qp qn o3p o3n vdd vss vbn vdd vss addivq_buf",
        "xb4 qp qn o4p o4n vdd vss vbn vdd vss addivq_buf",
    ] + [f"cl{k}{s} o{k}{s} 0 50f" for k in range(1, 5) for s in "pn"]
    if wsw:
        # switches across the tanks on gp: 4f is in phase on both tanks
        ad, pd = wsw * 0.19e-6, wsw * 1.2
        dev = f"sg13_lv_pmos w={wsw:.3e} l=0.13u ng={int(round(wsw / 4e-6))} ad={ad:.3e} as={ad:.3e} pd={pd:.3e} ps={pd:.3e}"
        lines += [f"xswi ip gp in vdd {dev}", f"xswq qp gp qn vdd {dev}",
                  f"xdmi vdd gn vdd vdd {dev}", f"xdmq vdd gn vdd vdd {dev}"]
    lines += ["ikip 0 ip pwl(0 0 0.5n 0 0.501n 1m 0.521n 1m 0.522n 0)",
              ".option method=gear reltol=1e-4",
              f".tran 1p {stop:.4e} 0 1p",
              ".control", "run", f"write run.raw {SAVED}", ".endc", ".end", ""]
    return "\n".join(lines)


def free_run(e, mech):
    """(f0, smaller tank amplitude in V differential, core current in A), LO off."""
    raw = run_deck(e, f"{mech}_free", deck(e, mech, 23.5e9, 0.0, FREE_STOP), FREE_STOP)
    t = raw.time
    d = raw.vec("v(ip)") - raw.vec("v(in)")
    q = raw.vec("v(qp)") - raw.vec("v(qn)")
    last = t >= t[-1] - WINDOW
    amp = min(np.max(np.abs(d[last])), np.max(np.abs(q[last])))
    icore = np.mean(raw.vec("i(vtk)")[last])
    try:
        f0 = rising_frequency(t, d, t[-1] - WINDOW)
    except ValueError as exc:
        raise SimError(f"{mech}_free: no oscillation ({exc})") from None
    return f0, amp, icore


def locked(e, mech, finj, tag):
    raw = run_deck(e, tag, deck(e, mech, finj, 0.1, STOP), STOP)
    t = raw.time
    waves = {"i": raw.vec("v(ip)") - raw.vec("v(in)"), "q": raw.vec("v(qp)") - raw.vec("v(qn)")}
    res = judge(t, waves, finj / 4, STOP, window=WINDOW, amp_floor=AMP_FLOOR)
    if res.error:
        raise SimError(f"{tag}: {res.reason}")
    delta = quad_delta_deg(res.phase_deg["i"], res.phase_deg["q"]) if res.locked else math.nan
    quad = res.locked and abs(abs(delta) - 90) <= QUAD_TOL
    last = t >= STOP - WINDOW
    gate = np.max(np.abs(raw.vec("v(gp)")[last] - raw.vec("v(gn)")[last]))
    try:
        f_avg = rising_frequency(t, waves["i"], STOP - WINDOW)
    except ValueError as exc:
        raise SimError(f"{tag}: no oscillation ({exc})") from None
    return quad, gate, f_avg, delta


def edge(e, mech, centre, side):
    """Input offset (Hz, signed) of the last locked point found by bisection."""
    _, widest, _, _ = MECHANISMS[mech]
    name = "hi" if side > 0 else "lo"
    # bracket: widest offset unlocked, doubled while it locks
    lo, hi = 0.0, widest
    for k in range(GROW + 1):
        ok, *_ = locked(e, mech, centre + side * hi, f"{mech}_{name}_w{k}")
        if not ok:
            break
        lo, hi = hi, 2 * hi
    else:
        raise SimError(f"{mech}: still locked {side * lo / 1e9:+.3g} GHz off the centre")
    for k in range(STEPS):
        mid = 0.5 * (lo + hi)
        ok, *_ = locked(e, mech, centre + side * mid, f"{mech}_{name}{k}")
        lo, hi = (mid, hi) if ok else (lo, mid)
    return side * lo


def one(e, mech):
    f0, amp, icore = free_run(e, mech)
    centre = 4 * f0
    for k in range(TRIES):
        ok, gate, f_avg, delta = locked(e, mech, centre, f"{mech}_centre{k}")
        if ok or not math.isnan(delta):
            break
        centre = 4 * f_avg
    if not ok:
        # a lock out of quadrature: no range; no lock at all after the tries: undecided, nan
        edge_hz = math.nan if math.isnan(delta) else centre
        return {"f0": f0, "amp": amp, "lo": edge_hz, "hi": edge_hz, "gate": gate, "locked": 0,
                "icore": icore, "delta": delta}
    lo, hi = parallel(lambda s: edge(e, mech, centre, s), [-1, 1], 2)
    return {"f0": f0, "amp": amp, "lo": centre + lo, "hi": centre + hi, "gate": gate, "locked": 1,
            "icore": icore, "delta": delta}


def figures(mech, r):
    width = r["hi"] - r["lo"]
    return {f"{mech}_range_ghz": width / 1e9, f"{mech}_lo_ghz": r["lo"] / 1e9,
            f"{mech}_hi_ghz": r["hi"] / 1e9, f"{mech}_f0_ghz": r["f0"] / 1e9,
            f"{mech}_amp_mv": 1e3 * r["amp"], f"{mech}_gate_mv": 1e3 * r["gate"],
            f"{mech}_locked": r["locked"], f"{mech}_icore_ma": 1e3 * r["icore"],
            f"{mech}_delta_deg": r["delta"]}


def main(args):
    e = env()
    free_only = "free" in args               # hand runs: free-running figures alone
    mechs = [a for a in args if a in MECHANISMS] or list(MECHANISMS)
    if free_only:
        try:
            runs = parallel(lambda m: free_run(e, m), mechs, len(mechs))
        except (SimError, RawError) as exc:
            print(f"d4core: {exc}", file=sys.stderr)
            nan_figures([f"{m}_{n}" for m in mechs for n in ("f0_ghz", "amp_mv", "icore_ma")])
            return 1
        for m, (f0, amp, icore) in zip(mechs, runs):
            print_figures({f"{m}_f0_ghz": f0 / 1e9, f"{m}_amp_mv": 1e3 * amp,
                           f"{m}_icore_ma": 1e3 * icore})
        return 0
    names = [n for m in mechs for n in figures(m, {k: math.nan for k in
                                                    ("f0", "amp", "lo", "hi", "gate", "locked", "icore",
                                                     "delta")})]
    try:
        results = parallel(lambda m: one(e, m), mechs, len(mechs))
    except (SimError, RawError) as exc:
        print(f"d4core: {exc}", file=sys.stderr)
        nan_figures(names)
        return 1
    for m, r in zip(mechs, results):
        print_figures(figures(m, r))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
