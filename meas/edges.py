"""edges: band 1's transistor lock edges against the model's (command bench, typical corner).

Band 1 holds 23.5 GHz (its designed centre, 22.95 GHz, lies nearest; architecture "Band
plan", design review D5). Each edge is found by a search that splits the bracket
[locked inner point, unlocked outer point] with SPLIT interior points run in parallel,
until the bracket is at most RESOLUTION wide (the specification asks 20 MHz or finer);
the edge is the last locked frequency. A bracket whose ends are not locked and unlocked
as assumed is an error. Prints:

    tran_lo_ghz, tran_hi_ghz    transistor edges (input frequency)
    pos_235                     where 23.5 GHz falls in band 1: 0 at the low edge, 1 at the high
    model_lo_ghz, model_hi_ghz  the Verilog-A model's edges by the same criterion
    edge_err_mhz                the larger of the two edge differences
    runs                        ngspice runs used

The Verilog-A model is not built yet: its three figures print nan (the row edge_match stays
on the pending list). A failed ngspice run ends the search and prints nan (D8).
"""

import math
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.lockrun import env, lock_run, parallel
from meas.spice import SimError, nan_figures, print_figures

BAND = 1
INNER = 23.5e9              # locked in band 1 (the op235 point)
OUTER_LO, OUTER_HI = 21.0e9, 25.5e9     # far outside band 1's range at every corner
RESOLUTION = 20e6
SPLIT = 3                   # interior points a step: the bracket shrinks 4 times a step
FIGURES = ["tran_lo_ghz", "tran_hi_ghz", "pos_235", "model_lo_ghz", "model_hi_ghz",
           "edge_err_mhz", "runs"]


def search(e, inner, outer, tag, count):
    """Last locked frequency between inner (locked) and outer (unlocked)."""
    step = 0
    while abs(outer - inner) > RESOLUTION:
        points = [inner + (outer - inner) * k / (SPLIT + 1) for k in range(1, SPLIT + 1)]
        res = parallel(lambda f: lock_run(e, f, BAND, f"{tag}_{step}_{f / 1e6:.0f}"), points, SPLIT)
        count[0] += len(points)
        locked = [r["status"] == "locked" for r in res]
        # move inner to the last locked point before the first unlocked one, outer to that one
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
    try:
        ends = parallel(lambda fr: lock_run(e, fr[0], BAND, fr[1]),
                        [(INNER, "inner"), (OUTER_LO, "outer_lo"), (OUTER_HI, "outer_hi")], 3)
        count[0] += 3
        if ends[0]["status"] != "locked" or ends[1]["status"] == "locked" or ends[2]["status"] == "locked":
            raise SimError("bracket not as assumed: 23.5 GHz must lock in band 1, 21.0 and "
                           f"25.5 GHz must not ({[r['status'] for r in ends]})")
        lo, hi = parallel(lambda a: search(e, INNER, a[0], a[1], count),
                          [(OUTER_LO, "lo"), (OUTER_HI, "hi")], 2)
    except SimError as exc:
        print(f"edges: {exc}", file=sys.stderr)
        nan_figures(FIGURES)
        return 1
    print_figures({"tran_lo_ghz": lo / 1e9, "tran_hi_ghz": hi / 1e9,
                   "pos_235": (INNER - lo) / (hi - lo),
                   "model_lo_ghz": math.nan, "model_hi_ghz": math.nan, "edge_err_mhz": math.nan,
                   "runs": count[0]})
    print("edges: the Verilog-A model is not built yet; model figures are nan", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
