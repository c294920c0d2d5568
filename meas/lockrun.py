"""One lock run of the whole divider, for the command benches (lockgrid, edges).

Each run is its own ngspice deck in its own folder under $SIGNOFF_DIR: signoff's header
($SIGNOFF_HEADER: models of the corner, temperature, vdd) and netlist ($SIGNOFF_NETLIST:
the leaf blocks), the top level ip/addivq.sp and the shared fixture
benches/addivq_tb.inc, the same as the plain decks use. It starts from the supply ramp
with the kick into ip, runs to STOP and is judged over the last 2 ns (meas/divider.py).

A failed simulation raises meas.spice.SimError; the bench then prints its figures as nan
and exits non-zero (design review D8: an error is never read as unlocked).
"""

from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .divider import measure
from .spice import SimError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
STOP = 16e-9               # s: long enough to settle near a range's centre (docs/failures.md)
CENTRES = [21.7e9, 22.95e9, 24.2e9, 25.5e9]   # designed band centres (input), architecture
SAVED = ("v(rxi_p) v(rxi_n) v(rxq_p) v(rxq_n) v(txi_p) v(txi_n) v(txq_p) v(txq_n) i(vdd) "
         "v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.seq)")
JOBS = 4                   # ngspice runs at a time (one thread each) in one command bench


def env():
    """Corner settings from signoff's environment (KeyError if a bench runs outside it)."""
    return {"dir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "")}


def deck_text(e, finj, band, stop=STOP, kick="ip", change=None, extra=""):
    """One run's deck. change = (band, t_from, t_to): the band pins switch to that band
    between the two times and back (static when None); extra: lines added to the fixture."""
    b1, b0 = band >> 1, band & 1
    cb, t1, t2 = change if change else (band, 1.0, 2.0)
    kip, kqp = ("1m", "0") if kick == "ip" else ("0", "1m")
    return "\n".join([
        f"addivq lock run: {finj / 1e9:.4f} GHz in band {band}",
        f".include {e['header']}",
        f".include {e['netlist']}",
        f".include {ROOT / 'ip' / 'addivq.sp'}",
        f".param finj={finj:.6e} b1={b1} b0={b0} b1s={cb >> 1} b0s={cb & 1} tsw1={t1:.6e} tsw2={t2:.6e}",
        f".param kip={kip} kqp={kqp} tkick=0.5n",
        f".include {ROOT / 'benches' / 'addivq_tb.inc'}",
        extra,
        f".tran 1p {stop:.6e} 0 1p",
        ".control", "run", f"write run.raw {SAVED}", ".endc", ".end", ""])


def lock_run(e, finj, band, tag, stop=STOP, **deck):
    """Run one point and return meas.divider.measure()'s dict; SimError on a failed run.
    deck: kick, change, extra as deck_text() takes them."""
    folder = e["dir"] / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(e, finj, band, stop, **deck))
    run = run_ngspice("run.sp", folder, "run.raw", stop=stop)
    raw = run.check()
    res = measure(raw, finj, stop, e["vdd"])
    if res["status"] == "error":
        raise SimError(f"{tag}: {res['reason']}")
    res["band"] = band
    return res


def parallel(fn, items, jobs=JOBS):
    """fn over items with at most `jobs` ngspice runs at a time; the first error raises."""
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(fn, items))
