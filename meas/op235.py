# ----------------------------------------------------------------
# op235.py: post of the op235 bench, 23.5 GHz in band 1
# ----------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.divider import FIGURES, SPLIT_FIGURES, measure, supply_split
from meas.raw import RawError, read_raw
from meas.spice import nan_figures, print_figures

F_IN = 23.5e9      # as benches/op235.sp
STOP = 14e-9       # its .tran stop


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else math.nan
    # an unreadable or unjudged run: nan, exit 1 (D8)
    try:
        raw = read_raw(folder / "op235.raw", stop=STOP)
    except RawError as exc:
        print(f"op235: {exc}", file=sys.stderr)
        nan_figures(FIGURES + ["locked"] + SPLIT_FIGURES)
        return 1
    res = measure(raw, F_IN, STOP, vdd)
    split, why = supply_split(raw, STOP)
    if res["status"] == "error" or why:
        print(f"op235: {res['reason'] or why}", file=sys.stderr)
        nan_figures(FIGURES + ["locked"] + SPLIT_FIGURES)
        return 1
    if res["reason"]:
        print(f"op235: {res['reason']}", file=sys.stderr)
    print_figures({k: res[k] for k in FIGURES})
    print_figures({"locked": int(res["status"] == "locked")})
    print_figures(split)
    return 0


if __name__ == "__main__":
    sys.exit(main())
