# ----------------------------------------------------------------
# lockrun.py: runs of the whole divider for command benches
# ----------------------------------------------------------------
# Each run is its own deck in its own folder under $SIGNOFF_DIR: signoff's header and
# netlist, the top level ip/addivq.sp and the shared fixture benches/addivq_tb.inc, as
# the plain decks use them. A failed run raises meas.spice.SimError; the bench then
# prints nan and exits non-zero (design review D8: an error is never read as unlocked).

from __future__ import annotations

import os
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .divider import measure
from .spice import SimError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
# Lock runs: 14 ns moved no figure of op235, lockgrid or the kicks (tt, slow_hot) from 16 ns
# by more than 0.05 deg, 2 mV or 0.05 mW; 8 ns misread a point near a range's centre
# (doc/failures.md, 7). An edge search keeps 16 ns: near an edge the phase slips slowly,
# and 14 ns read a slipping input as locked (doc/failures.md, 22).
STOP = 14e-9               # s: lock runs (op235, lockgrid, quadkick)
EDGE_STOP = 16e-9          # s: edge searches, transistors and model (edges, model)
CENTRES = [21.7e9, 22.95e9, 24.2e9, 25.5e9]   # designed band centres (input), architecture
SAVED = ("v(rxi_p) v(rxi_n) v(rxq_p) v(rxq_n) v(txi_p) v(txi_n) v(txq_p) v(txq_n) i(vdd) "
         "v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.seq)")
# ngspice runs at a time (one thread each) in one command bench. Unset, as before: edges'
# two searches of 3, and 4 in lockgrid and startup; ADDIVQ_JOBS caps both on a smaller
# machine, the nested searches sharing its slots.
CAP = max(1, int(os.environ.get("ADDIVQ_JOBS", "6")))
JOBS = min(4, CAP)
_SLOTS = threading.BoundedSemaphore(CAP)


def env():
    """Corner settings from signoff's environment (KeyError outside it)."""
    return {"dir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "")}


def deck_text(e, finj, band, stop=STOP, kick="ip", change=None, extra="", ainj=None,
              saved=SAVED):
    """One run's deck.

    kick    "ip", "qp" or None (no kick)
    change  (band, t_from, t_to): the band pins switch between the two times (None: static)
    extra   lines added after the fixture
    ainj    injection EMF a side in V (None: the fixture's 0.1 V)
    saved   vectors written to run.raw
    """
    b1, b0 = band >> 1, band & 1
    cb, t1, t2 = change if change else (band, 1.0, 2.0)
    kip, kqp = {"ip": ("1m", "0"), "qp": ("0", "1m"), None: ("0", "0")}[kick]
    return "\n".join([
        f"addivq run: {finj / 1e9:.4f} GHz in band {band}",
        f".include {e['header']}",
        f".include {e['netlist']}",
        f".include {ROOT / 'ip' / 'addivq.sp'}",
        f".param finj={finj:.6e} b1={b1} b0={b0} b1s={cb >> 1} b0s={cb & 1} tsw1={t1:.6e} tsw2={t2:.6e}",
        f".param kip={kip} kqp={kqp} tkick=0.5n",
        f".include {ROOT / 'benches' / 'addivq_tb.inc'}",
        "" if ainj is None else f".param ainj={ainj:.6g}",
        extra,
        f".tran 1p {stop:.6e} 0 1p",
        ".control", "run", f"write run.raw {saved}", ".endc", ".end", ""])


def run_deck(e, tag, text, stop):
    """Write a deck into its folder, run it and return its Raw; SimError on a failed run."""
    folder = e["dir"] / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with _SLOTS:
        run = run_ngspice("run.sp", folder, "run.raw", stop=stop)
    return run.check()


def lock_run(e, finj, band, tag, stop=STOP, **deck):
    """meas.divider.measure() of one run; SimError on a failed run. deck: as deck_text()."""
    raw = run_deck(e, tag, deck_text(e, finj, band, stop, **deck), stop)
    res = measure(raw, finj, stop, e["vdd"])
    if res["status"] == "error":
        raise SimError(f"{tag}: {res['reason']}")
    res["band"] = band
    return res


def parallel(fn, items, jobs=JOBS):
    """fn over items, at most `jobs` ngspice runs at a time; the first error raises."""
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(fn, items))
