# ----------------------------------------------------------------
# seqforce.py: delivered sequence in both forced starts (command bench)
# ----------------------------------------------------------------
# 23.5 GHz in band 1 at code 0, the core forced once into each sequence (the fixture's
# forced start): the detector and the Q buffers' select must deliver Q lagging I in both
# (design review D3, D22). An unlocked run prints nan; a failed ngspice run prints nan for
# all and exits 1 (D8).

import math
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.lockrun import env, lock_run, parallel
from meas.spice import SimError, nan_figures, print_figures
from meas.trim import code_params, forced

F_IN = 23.5e9
BAND = 1                    # op235's band at tt
FIGURES = ["seq_forced", "normal_err_deg", "reversed_err_deg", "normal_core_deg",
           "reversed_core_deg"]


def main():
    e = env()
    try:
        normal, reversed_ = parallel(
            lambda f: lock_run(e, F_IN, BAND, f"force_{'n' if f > 0 else 'r'}", kick=None,
                               extra=code_params(0, f)), [1, -1], 2)
    except SimError as exc:
        print(f"seqforce: {exc}", file=sys.stderr)
        nan_figures(FIGURES)
        return 1
    for name, r in (("normal", normal), ("reversed", reversed_)):
        if r["reason"]:
            print(f"seqforce {name}: {r['reason']}", file=sys.stderr)
    a, b = forced(normal, 1), forced(reversed_, -1)
    print_figures({
        "seq_forced": math.nan if math.isnan(a) or math.isnan(b) else int(a and b),
        "normal_err_deg": normal["phase_err_deg"], "reversed_err_deg": reversed_["phase_err_deg"],
        "normal_core_deg": normal["core_delta_deg"], "reversed_core_deg": reversed_["core_delta_deg"],
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
