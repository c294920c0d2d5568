"""Post of the quadkick bench (benches/quadkick.sp): the delivered sequence against the start.

Reads kick_ip.raw, kick_qp.raw, band121.raw and skew.raw from $SIGNOFF_DIR and prints:

    phase_err_ip_deg, phase_err_qp_deg   quadrature error (meas/divider.py) after the kick
                                         into ip, and into qp
    phase_err_band_deg                   after the band change 1 -> 2 -> 1
    sequence_match                       1 when all three runs deliver RX-Q and TX-Q lagging
                                         I (design review D3), 0 when one does not
    core_delta_ip_deg, core_delta_qp_deg the core's own Q - I phase after each kick: opposite
                                         signs show that the two starts took the core into
                                         opposite sequences, so the detector was exercised
    skew_phase_err_deg, skew_amp_imb_db  the skew run (1 % I/Q inductance, 10 fF on ip; D6)
    drift_*_deg                          each run's drift

An unlocked run prints nan for its phase figures (and sequence_match); a raw file that
cannot be read or judged prints every figure as nan and exits 1.
"""

import math
import os
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.divider import measure
from meas.raw import RawError, read_raw
from meas.spice import nan_figures, print_figures

F_IN = 23.5e9                                     # benches/quadkick.sp
RUNS = {"kick_ip": 16e-9, "kick_qp": 16e-9, "band121": 24e-9, "skew": 16e-9}   # stop times
FIGURES = ["phase_err_ip_deg", "phase_err_qp_deg", "phase_err_band_deg", "sequence_match",
           "core_delta_ip_deg", "core_delta_qp_deg", "skew_phase_err_deg", "skew_amp_imb_db",
           "drift_ip_deg", "drift_qp_deg", "drift_band_deg", "drift_skew_deg"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    res = {}
    for name, stop in RUNS.items():
        try:
            res[name] = measure(read_raw(folder / f"{name}.raw", stop=stop), F_IN, stop, vdd)
        except RawError as exc:
            print(f"quadkick {name}: {exc}", file=sys.stderr)
            nan_figures(FIGURES)
            return 1
        if res[name]["status"] == "error":
            print(f"quadkick {name}: {res[name]['reason']}", file=sys.stderr)
            nan_figures(FIGURES)
            return 1
        if res[name]["reason"]:
            print(f"quadkick {name}: {res[name]['reason']}", file=sys.stderr)
    seqs = [res[n]["sequence"] for n in ("kick_ip", "kick_qp", "band121")]
    print_figures({
        "phase_err_ip_deg": res["kick_ip"]["phase_err_deg"],
        "phase_err_qp_deg": res["kick_qp"]["phase_err_deg"],
        "phase_err_band_deg": res["band121"]["phase_err_deg"],
        "sequence_match": math.nan if any(math.isnan(s) for s in seqs) else int(all(s == 1 for s in seqs)),
        "core_delta_ip_deg": res["kick_ip"]["core_delta_deg"],
        "core_delta_qp_deg": res["kick_qp"]["core_delta_deg"],
        "skew_phase_err_deg": res["skew"]["phase_err_deg"],
        "skew_amp_imb_db": res["skew"]["amp_imb_db"],
        "drift_ip_deg": res["kick_ip"]["drift_deg"],
        "drift_qp_deg": res["kick_qp"]["drift_deg"],
        "drift_band_deg": res["band121"]["drift_deg"],
        "drift_skew_deg": res["skew"]["drift_deg"],
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
