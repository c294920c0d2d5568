# ----------------------------------------------------------------
# stability.py: post of benches/stability.sp
# ----------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.raw import RawError, read_raw
from meas.spice import nan_figures, print_figures

STOP = 12e-9           # s: benches/stability.sp, .tran stop
TKICK = 6e-9           # s: benches/stability.sp, tka
DT = 1e-12             # s: uniform grid for the filters
# inj_ring_mv: gp - gn from 1 ns before the kick through a zero-phase FFT filter with the
# magnitude of a 4th-order Butterworth band-pass, 15-30 GHz at -3 dB; its peak from 2 ns
# after the kick, over 2 ns, so that the slow return of the gate bias through 2.7 kohm
# does not count (design review, D14). The 2 ns after the window keep the ends out.
RING_BAND = (15e9, 30e9)
RING_ORDER = 4
RING_WINDOW = (TKICK + 2e-9, TKICK + 4e-9)
# A dead or unloaded amplifier would read no ringing and pass: the kick must first move
# gp - gn in the band by KICK_FLOOR_MV within 0.5 ns (110-130 mV at the four corners).
KICK_WINDOW = (TKICK, TKICK + 0.5e-9)
KICK_FLOOR_MV = 20
# bias_overshoot_pct: vbt and vbm carry the running core's ripple (11-25 GHz), so each line
# is judged through a Gaussian low-pass: -52 dB at 11 GHz, and a kernel with no negative
# part, which adds no overshoot of its own (a Butterworth would ring on the ramp).
BIAS_SIGMA = 50e-12    # s: Gaussian kernel's standard deviation
FINAL = 2e-9           # s: final value, unfiltered mean over the last 2 ns
LINES = ["vbn", "vbc", "vbt", "vbm"]
FIGURES = (["inj_ring_mv", "bias_overshoot_pct"] + [f"overshoot_{n}_pct" for n in LINES]
           + ["kick_response_mv"])


def filtered(t, v, t0, t1, gain, keep_line):
    """v from t0 to t1 on a uniform grid, through the zero-phase gain(f)."""
    tu = np.arange(t0, t1, DT)
    vu = np.interp(tu, t, v)
    # the line between the ends out, and padding: the FFT's wrap-around adds no step
    line = vu[0] + (vu[-1] - vu[0]) * (tu - tu[0]) / (tu[-1] - tu[0])
    n = 2 * len(tu)
    out = np.fft.irfft(np.fft.rfft(vu - line, n) * gain(np.fft.rfftfreq(n, DT)), n)[:len(tu)]
    return tu, out + line if keep_line else out


def bandpass(f):
    f0, bw = np.sqrt(RING_BAND[0] * RING_BAND[1]), RING_BAND[1] - RING_BAND[0]
    with np.errstate(over="ignore"):
        x = (f ** 2 - f0 ** 2) / (np.maximum(f, 1.0) * bw)
        return 1 / np.sqrt(1 + x ** (2 * RING_ORDER))


def lowpass(f):
    return np.exp(-0.5 * (2 * np.pi * f * BIAS_SIGMA) ** 2)


def ring_mv(raw, window=RING_WINDOW):
    tu, y = filtered(raw.time, raw.vec("v(agp)") - raw.vec("v(agn)"), TKICK - 1e-9, STOP,
                     bandpass, keep_line=False)
    win = (tu >= window[0]) & (tu <= window[1])
    return 1e3 * np.max(np.abs(y[win]))


def overshoot_pct(raw, line):
    t, v = raw.time, raw.vec(f"v(xdut.{line})")
    last = t >= STOP - FINAL
    tl, vl = t[last], v[last]
    final = np.sum(0.5 * (vl[1:] + vl[:-1]) * np.diff(tl)) / (tl[-1] - tl[0])
    _, lp = filtered(t, v, 0.0, STOP, lowpass, keep_line=True)
    return 100 * max(np.max(lp) - final, 0.0) / final


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        raw = read_raw(folder / "stability.raw", stop=STOP,
                       names=["v(agp)", "v(agn)"] + [f"v(xdut.{n})" for n in LINES])
    except RawError as exc:
        print(f"stability: {exc}", file=sys.stderr)
        nan_figures(FIGURES)
        return 1
    over = {f"overshoot_{n}_pct": overshoot_pct(raw, n) for n in LINES}
    figures = {"inj_ring_mv": ring_mv(raw), "bias_overshoot_pct": max(over.values())}
    figures.update(over)
    figures["kick_response_mv"] = ring_mv(raw, KICK_WINDOW)
    if figures["kick_response_mv"] < KICK_FLOOR_MV:
        print(f"stability: the kick moved gp - gn by {figures['kick_response_mv']:.3g} mV, "
              f"under {KICK_FLOOR_MV} mV: the amplifier did not respond", file=sys.stderr)
        nan_figures(FIGURES)
        return 1
    if any(math.isnan(v) for v in figures.values()):
        print("stability: a figure is not a number", file=sys.stderr)
        nan_figures(FIGURES)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
