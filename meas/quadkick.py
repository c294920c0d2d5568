# ----------------------------------------------------------------
# quadkick.py: delivered I/Q sequence against the core's start (command bench)
# ----------------------------------------------------------------
# Opposite signs of core_delta_ip_deg and core_delta_qp_deg show that the two kicks took
# the core into opposite sequences, so the detector was exercised (design review D3).
# An unlocked run prints nan for its phase figures; a failed ngspice run prints nan for
# all and exits 1 (D8).

import math
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.lockrun import CENTRES, env, lock_run, parallel
from meas.spice import SimError, nan_figures, print_figures

F_IN = 23.5e9
# The band change holds 8-14 ns; 22 ns leaves 6 ns to settle (within 0.01 deg, 0.5 mV and
# 0.03 mW of 24 ns, tt and slow_hot). The skew run's phase still moves 0.2-0.3 deg from 14
# to 16 ns: it keeps 16.
CHANGE_STOP = 22e-9        # s
SKEW_STOP = 16e-9          # s
# 45 nH beside 450 pH: 1 % less (D6)
SKEW = "\n".join(["* skew: 1 % less inductance on the Q tanks, 10 fF of routing on ip",
                  "lskqp vdd xdut.qp 45n", "lskqn vdd xdut.qn 45n", "cskip xdut.ip 0 10f"])
FIGURES = ["home_band", "phase_err_ip_deg", "phase_err_qp_deg", "phase_err_band_deg",
           "sequence_match", "core_delta_ip_deg", "core_delta_qp_deg", "skew_phase_err_deg",
           "skew_amp_imb_db", "drift_ip_deg", "drift_qp_deg", "drift_band_deg", "drift_skew_deg"]


def main():
    e = env()
    # home band: nearest centre first, the first to lock (kick into ip)
    try:
        home, kick_ip = -1, None
        for band in sorted(range(4), key=lambda b: abs(CENTRES[b] - F_IN)):
            kick_ip = lock_run(e, F_IN, band, f"kick_ip_band{band}")
            if kick_ip["status"] == "locked":
                home = band
                break
        if home < 0:
            print("quadkick: 23.5 GHz locks in no band", file=sys.stderr)
            nan_figures(FIGURES[1:])
            print_figures({"home_band": -1})
            return 0
        other = home + 1 if home < 3 else home - 1
        kick_qp, change, skew = parallel(lambda job: job(), [
            lambda: lock_run(e, F_IN, home, "kick_qp", kick="qp"),        # kick into qp
            lambda: lock_run(e, F_IN, home, "change", stop=CHANGE_STOP,    # neighbour band
                             change=(other, 8e-9, 14e-9)),                 # 8-14 ns, then back
            lambda: lock_run(e, F_IN, home, "skew", stop=SKEW_STOP, extra=SKEW)], 3)  # tank skew
    except SimError as exc:
        print(f"quadkick: {exc}", file=sys.stderr)
        nan_figures(FIGURES)
        return 1
    for name, r in (("kick_ip", kick_ip), ("kick_qp", kick_qp), ("change", change), ("skew", skew)):
        if r["reason"]:
            print(f"quadkick {name}: {r['reason']}", file=sys.stderr)
    seqs = [r["sequence"] for r in (kick_ip, kick_qp, change)]
    print_figures({
        "home_band": home,
        "phase_err_ip_deg": kick_ip["phase_err_deg"],
        "phase_err_qp_deg": kick_qp["phase_err_deg"],
        "phase_err_band_deg": change["phase_err_deg"],
        "sequence_match": math.nan if any(math.isnan(s) for s in seqs) else int(all(s == 1 for s in seqs)),
        "core_delta_ip_deg": kick_ip["core_delta_deg"],
        "core_delta_qp_deg": kick_qp["core_delta_deg"],
        "skew_phase_err_deg": skew["phase_err_deg"],
        "skew_amp_imb_db": skew["amp_imb_db"],
        "drift_ip_deg": kick_ip["drift_deg"],
        "drift_qp_deg": kick_qp["drift_deg"],
        "drift_band_deg": change["drift_deg"],
        "drift_skew_deg": skew["drift_deg"],
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
