# ----------------------------------------------------------------
# trimres.py: quadrature left after the trim, mismatch samples (command bench)
# ----------------------------------------------------------------
# Samples 1-10 of the sign-off's seed at tt (the kit's mismatch libraries and
# `.option seed=k`, as signoff draws sample k), each in both forced starts: code 0,
# then the code read from the nominal bit weights, set as trim_n in the normal start
# and as trim_r in the reversed one (design review D22). A failed ngspice run prints
# nan for all and exits 1 (D8); an unlocked run or a start that went the other way
# leaves its sample's figures nan.

import math
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.lockrun import CAP, env, lock_run, parallel
from meas.spice import SimError, nan_figures, print_figures
from meas.trim import code_phase

F_IN = 23.5e9
BAND = 1                    # op235's band at tt
SAMPLES = range(1, 11)
# bit weights at tt, deg, bits 0-3 (trim bench at tt, development run of the design
# signed off in README.md)
W_I = [0.509, 0.979, 1.963, 3.870]
W_Q = [-0.507, -0.976, -1.956, -3.855]
FIGURES = ["untrimmed_mean_deg", "untrimmed_sigma_deg", "resid_mean_deg", "resid_sigma_deg",
           "resid_lo_deg", "resid_hi_deg", "code_diff_max", "starts_ok"]


def sample_header(e, k):
    """signoff's header with the kit's mismatch libraries and seed k, in the run folder."""
    text = Path(e["header"]).read_text()
    text = re.sub(r"^(\.lib \S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+?)(_mismatch)?$",
                  r"\1_mismatch", text, flags=re.M)
    text, n = re.subn(r"^\.option seed=\d+", f".option seed={k}", text, flags=re.M)
    if n != 1:
        text += f"\n.option seed={k}\n"
    path = e["dir"] / f"header_s{k}.spice"
    path.write_text(text)
    return dict(e, header=str(path))


def best_code(err):
    """The code whose nominal phase change best cancels err."""
    return min(range(-15, 16), key=lambda c: abs(err + code_phase(c, W_I, W_Q)))


def params(code_n, code_r, force):
    def bits(code):
        mag = abs(code)
        return [int(code < 0)] + [(mag >> k) & 1 for k in (3, 2, 1, 0)]
    names = ("4", "3", "2", "1", "0")
    tn = " ".join(f"tn{n}={b}" for n, b in zip(names, bits(code_n)))
    tr = " ".join(f"tr{n}={b}" for n, b in zip(names, bits(code_r)))
    return f".param {tn} {tr} force={force}"


def in_start(r, force):
    """Core sequence as forced: Q lags I (core_delta near -90) for force 1."""
    return r["status"] == "locked" and math.copysign(1, -r["core_delta_deg"]) == force


def main():
    e = env()
    heads = {k: sample_header(e, k) for k in SAMPLES}
    jobs = [(k, f) for k in SAMPLES for f in (1, -1)]
    try:
        first = parallel(lambda j: lock_run(heads[j[0]], F_IN, BAND, f"s{j[0]}_f{j[1]}_c0",
                                            kick=None, extra=params(0, 0, j[1])), jobs, CAP)
        codes = {j: best_code(r["phase_err_deg"]) if in_start(r, j[1]) else 0
                 for j, r in zip(jobs, first)}
        second = parallel(lambda j: lock_run(
            heads[j[0]], F_IN, BAND, f"s{j[0]}_f{j[1]}_trim", kick=None,
            extra=params(codes[j] if j[1] > 0 else 0, codes[j] if j[1] < 0 else 0, j[1])), jobs, CAP)
    except SimError as exc:
        print(f"trimres: {exc}", file=sys.stderr)
        nan_figures(FIGURES)
        return 1
    before, after, ok = [], [], True
    for j, r0, r1 in zip(jobs, first, second):
        good = in_start(r0, j[1]) and in_start(r1, j[1])
        ok &= good
        print(f"trimres sample {j[0]} start {'normal' if j[1] > 0 else 'reversed'}: "
              f"code 0 {r0['phase_err_deg']:+.3f} deg, code {codes[j]:+d} "
              f"{r1['phase_err_deg']:+.3f} deg{'' if good else ' (not in its start or unlocked)'}",
              file=sys.stderr)
        before.append(r0["phase_err_deg"] if good else math.nan)
        after.append(r1["phase_err_deg"] if good else math.nan)
    b, a = np.array(before), np.array(after)
    diff = max(abs(codes[(k, 1)] - codes[(k, -1)]) for k in SAMPLES)
    print_figures({
        "untrimmed_mean_deg": float(np.mean(b)), "untrimmed_sigma_deg": float(np.std(b, ddof=1)),
        "resid_mean_deg": float(np.mean(a)), "resid_sigma_deg": float(np.std(a, ddof=1)),
        "resid_lo_deg": float(np.mean(a) - 3 * np.std(a, ddof=1)),
        "resid_hi_deg": float(np.mean(a) + 3 * np.std(a, ddof=1)),
        "code_diff_max": diff, "starts_ok": int(ok)})
    return 0


if __name__ == "__main__":
    sys.exit(main())
