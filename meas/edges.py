# ----------------------------------------------------------------
# edges.py: band 1's lock edges, transistors against model (command bench)
# ----------------------------------------------------------------
# The model's edges come from its own block benches (meas/model.py), never from the
# transistor edges. A failed ngspice run ends the search and prints nan (design review D8).

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.lockrun import EDGE_STOP, env, lock_run, parallel
from meas.model import band_parameters, compile_model, model_edges
from meas.raw import RawError
from meas.spice import SimError, nan_figures, print_figures

BAND = 1                    # holds 23.5 GHz (D5)
INNER = 23.5e9              # op235's point, locked
OUTER_LO, OUTER_HI = 21.0e9, 25.5e9     # unlocked at every corner
RESOLUTION = 20e6           # specification: 20 MHz or finer
SPLIT = 3                   # parallel points a step
FIGURES = ["tran_lo_ghz", "tran_hi_ghz", "pos_235", "model_lo_ghz", "model_hi_ghz",
           "edge_err_mhz", "runs"]


def search(e, inner, outer, tag, count):
    """Last locked frequency between inner (locked) and outer (unlocked), to RESOLUTION."""
    step = 0
    while abs(outer - inner) > RESOLUTION:
        points = [inner + (outer - inner) * k / (SPLIT + 1) for k in range(1, SPLIT + 1)]
        res = parallel(lambda f: lock_run(e, f, BAND, f"{tag}_{step}_{f / 1e6:.0f}", EDGE_STOP),
                       points, SPLIT)
        count[0] += len(points)
        locked = [r["status"] == "locked" for r in res]
        # new bracket at the first unlocked point
        first_unlocked = locked.index(False) if False in locked else len(points)
        if first_unlocked > 0:
            inner = points[first_unlocked - 1]
        if first_unlocked < len(points):
            outer = points[first_unlocked]
        step += 1
    return inner


def main():
    e = env()
    count = [0]
    # bracket: inner locked, both outer ends unlocked, else an error
    try:
        ends = parallel(lambda fr: lock_run(e, fr[0], BAND, fr[1], EDGE_STOP),
                        [(INNER, "inner"), (OUTER_LO, "outer_lo"), (OUTER_HI, "outer_hi")], 3)
        count[0] += 3
        if ends[0]["status"] != "locked" or ends[1]["status"] == "locked" or ends[2]["status"] == "locked":
            raise SimError("bracket not as assumed: 23.5 GHz must lock in band 1, 21.0 and "
                           f"25.5 GHz must not ({[r['status'] for r in ends]})")
        lo, hi = parallel(lambda a: search(e, INNER, a[0], a[1], count),
                          [(OUTER_LO, "lo"), (OUTER_HI, "hi")], 2)
        # the model's edges of the same band at the same corner
        osdi = compile_model(e["dir"] / "model")
        with ThreadPoolExecutor(8) as pool:
            p = band_parameters(e, BAND, pool)
            m_lo, m_hi = model_edges(osdi, e["dir"] / "model" / "runs", [p], [0], pool)[BAND]
    except (SimError, RawError) as exc:
        print(f"edges: {exc}", file=sys.stderr)
        nan_figures(FIGURES)
        return 1
    print_figures({"tran_lo_ghz": lo / 1e9, "tran_hi_ghz": hi / 1e9,
                   "pos_235": (INNER - lo) / (hi - lo),
                   "model_lo_ghz": m_lo / 1e9, "model_hi_ghz": m_hi / 1e9,
                   "edge_err_mhz": max(abs(m_lo - lo), abs(m_hi - hi)) / 1e6,
                   "runs": count[0]})
    return 0


if __name__ == "__main__":
    sys.exit(main())
