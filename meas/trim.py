# ----------------------------------------------------------------
# trim.py: I/Q phase trim, span and steps (command bench)
# ----------------------------------------------------------------
# 23.5 GHz in its home band, the start forced to Q lagging I in the core, both codes
# (trim_n, trim_r) set alike. A code is a sign and four bits: sign 0 switches units on
# the I tank, sign 1 on the Q tank. Each figure is the change of phase_err_deg from
# code 0. At tt also each bit alone on either tank: the codes' phases are their bits'
# sums (the core adds small changes linearly: doc/failures.md, 25.3), and the ends check it.
# An unlocked run prints nan; a failed ngspice run prints nan for all and exits 1 (D8).

import math
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.lockrun import env, lock_run, parallel
from meas.spice import SimError, nan_figures, print_figures

F_IN = 23.5e9
# home band: the one whose model centre lies nearest 23.5 GHz at that corner (the
# specification's op235 definition; model, sign-off run of README.md)
HOME = {"tt": 1, "slow_hot": 2, "fast_cold": 1, "slow_cold": 2}
FIGURES = ["home_band", "code0_err_deg", "span_pos_deg", "span_neg_deg", "lsb_deg",
           "max_step_deg", "min_step_deg", "monotone", "superpos_err_deg"]


def code_params(code, force=1):
    """Deck lines: both trim codes at `code` (-15 ... 15), the start forced."""
    sign, mag = int(code < 0), abs(code)
    bits = [sign] + [(mag >> k) & 1 for k in (3, 2, 1, 0)]
    names = ("4", "3", "2", "1", "0")
    tn = " ".join(f"tn{n}={b}" for n, b in zip(names, bits))
    tr = " ".join(f"tr{n}={b}" for n, b in zip(names, bits))
    return f".param {tn} {tr} force={force}"


def code_phase(code, w_i, w_q):
    """A code's phase change from its bits' weights (w_i, w_q: bits 0-3 of either tank)."""
    w = w_i if code >= 0 else w_q
    return sum(w[k] for k in range(4) if (abs(code) >> k) & 1)


def steps(w_i, w_q):
    """Phase steps between adjacent codes, -15 to 15."""
    ph = [code_phase(c, w_i, w_q) for c in range(-15, 16)]
    return [b - a for a, b in zip(ph, ph[1:])]


def forced(r, force):
    """1: the core ran the forced sequence and the outputs deliver Q lagging I."""
    if r["status"] != "locked":
        return math.nan
    return int(math.copysign(1, -r["core_delta_deg"]) == force and r["sequence"] == 1)


def main():
    e = env()
    corner = e["corner"]
    band = HOME.get(corner)
    if band is None:
        print(f"trim: no home band for corner {corner!r}", file=sys.stderr)
        nan_figures(FIGURES)
        return 1
    codes = {"c0": (0, 1), "pos": (15, 1), "neg": (-15, 1)}
    if corner == "tt":
        codes.update({f"i{k}": (1 << k, 1) for k in range(4)})
        codes.update({f"q{k}": (-(1 << k), 1) for k in range(4)})
    try:
        runs = parallel(lambda kv: (kv[0], lock_run(e, F_IN, band, f"trim_{kv[0]}",
                                                    kick=None, extra=code_params(*kv[1]))),
                        list(codes.items()))
    except SimError as exc:
        print(f"trim: {exc}", file=sys.stderr)
        nan_figures(FIGURES)
        return 1
    err = {}
    for name, r in runs:
        if r["reason"]:
            print(f"trim {name}: {r['reason']}", file=sys.stderr)
        err[name] = r["phase_err_deg"] if r["status"] == "locked" else math.nan
    d = {k: err[k] - err["c0"] for k in err}
    fig = {"home_band": band, "code0_err_deg": err["c0"], "span_pos_deg": d["pos"],
           "span_neg_deg": d["neg"]}
    if corner == "tt":
        w_i = [d[f"i{k}"] for k in range(4)]
        w_q = [d[f"q{k}"] for k in range(4)]
        st = steps(w_i, w_q)
        ends = [abs(d["pos"] - code_phase(15, w_i, w_q)), abs(d["neg"] - code_phase(-15, w_i, w_q))]
        # an unlocked run leaves its figures nan: max() and min() would skip a nan
        if any(map(math.isnan, st + ends)):
            st, ends = [math.nan], [math.nan]
        fig.update({
            "lsb_deg": (w_i[0] - w_q[0]) / 2,
            "max_step_deg": st[0] if math.isnan(st[0]) else max(st),
            "min_step_deg": st[0] if math.isnan(st[0]) else min(st),
            "monotone": math.nan if math.isnan(st[0]) else int(min(st) > 0),
            "superpos_err_deg": ends[0] if math.isnan(ends[0]) else max(ends),
        })
        print("trim weights (deg), bits 0-3: I " + " ".join(f"{w:+.3f}" for w in w_i)
              + ", Q " + " ".join(f"{w:+.3f}" for w in w_q), file=sys.stderr)
    print_figures({k: fig.get(k, math.nan) for k in FIGURES})
    return 0


if __name__ == "__main__":
    sys.exit(main())
