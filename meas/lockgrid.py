# ----------------------------------------------------------------
# lockgrid.py: the 22.0-25.0 GHz input grid (command bench)
# ----------------------------------------------------------------
# Bands are tried nearest designed centre first; the first that locks wins. A failed
# ngspice run prints every figure as nan and exits 1 (design review D8).

import math
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.lockrun import CENTRES, env, lock_run, parallel
from meas.spice import SimError, nan_figures, print_figures

INPUTS = [22.0e9 + 0.5e9 * k for k in range(7)]
SUMMARY = ["locked_points", "min_swing_mv", "worst_quad_err_deg", "sequence_ok"]


def key(f):
    return f"{f / 1e9:.1f}".replace(".", "p")


def one_input(e, f):
    """(first band's result that locks at f or None, every result tried)."""
    tried = []
    for band in sorted(range(4), key=lambda b: abs(CENTRES[b] - f)):
        res = lock_run(e, f, band, f"in_{key(f)}_band{band}")
        tried.append(res)
        if res["status"] == "locked":
            return res, tried
    return None, tried


def main():
    e = env()
    try:
        results = parallel(lambda f: one_input(e, f), INPUTS)
    except SimError as exc:
        print(f"lockgrid: {exc}", file=sys.stderr)
        nan_figures(SUMMARY + [f"{n}_{key(f)}" for f in INPUTS
                               for n in ("band", "drift", "delta_rx", "delta_tx", "seq", "swing")])
        return 1
    # per input
    figures, per = {}, {}
    locked = [r for r, _ in results if r is not None]
    for f, (r, tried) in zip(INPUTS, results):
        k = key(f)
        if r is None:
            per.update({f"band_{k}": -1, f"drift_{k}": min(t["drift_deg"] for t in tried),
                        f"delta_rx_{k}": math.nan, f"delta_tx_{k}": math.nan,
                        f"seq_{k}": math.nan, f"swing_{k}": math.nan})
        else:
            per.update({f"band_{k}": r["band"], f"drift_{k}": r["drift_deg"],
                        f"delta_rx_{k}": r["delta_rx_deg"], f"delta_tx_{k}": r["delta_tx_deg"],
                        f"seq_{k}": r["sequence"], f"swing_{k}": r["swing_mv"]})
    # summary
    figures["locked_points"] = len(locked)
    figures["min_swing_mv"] = min(r["swing_mv"] for r in locked) if locked else math.nan
    figures["worst_quad_err_deg"] = (max(abs(r["phase_err_deg"]) for r in locked)
                                     if locked else math.nan)
    figures["sequence_ok"] = int(all(r["sequence"] == 1 for r in locked)) if locked else math.nan
    print_figures(figures)
    print_figures(per)
    return 0


if __name__ == "__main__":
    sys.exit(main())
