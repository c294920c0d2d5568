# ----------------------------------------------------------------
# startup.py: core start-up in each band, LO at zero amplitude
# ----------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.lockrun import CENTRES, JOBS, deck_text, env, parallel, run_deck
from meas.raw import RawError
from meas.spice import SimError, nan_figures, print_figures

# The slowest start (band 0, slow_hot) passes 200 mV near 4.3 ns, but at slow_cold the
# amplitudes still fall 18 mV from 7 to 10 ns: a shorter run would read them high.
STOP = 10e-9           # s
WINDOW = 2e-9          # s: amplitude judged over the last 2 ns
# A third of the smallest target tank swing (0.3 V a side: 0.6 V differential peak,
# architecture "Blocks and ports"); a core that has not started keeps under 10 mV
# once the supply ramp's step has died away.
STARTED_MV = 200       # mV, differential peak
TANKS = {"i": ("xdut.ip", "xdut.in"), "q": ("xdut.qp", "xdut.qn")}
SAVED = "v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)"
FIGURES = ["bands_started"] + [f"amp_band{b}_mv" for b in range(4)]


def amplitude_mv(raw):
    """Smaller of the I and Q tanks' differential peak over the last WINDOW, mV."""
    last = raw.time >= raw.time[-1] - WINDOW
    peaks = [np.max(np.abs(raw.vec(f"v({p})")[last] - raw.vec(f"v({n})")[last]))
             for p, n in TANKS.values()]
    return 1e3 * min(peaks)


def one_band(e, band):
    # LO source in place at zero amplitude, no kick
    text = deck_text(e, CENTRES[band], band, STOP, kick=None, ainj=0, saved=SAVED)
    return amplitude_mv(run_deck(e, f"band{band}", text, STOP))


def main():
    e = env()
    try:
        amps = parallel(lambda b: one_band(e, b), range(4), JOBS)
    except (SimError, RawError) as exc:
        print(f"startup: {exc}", file=sys.stderr)
        nan_figures(FIGURES)
        return 1
    if any(math.isnan(a) for a in amps):
        print("startup: an amplitude is not a number", file=sys.stderr)
        nan_figures(FIGURES)
        return 1
    figures = {"bands_started": sum(a >= STARTED_MV for a in amps)}
    figures.update({f"amp_band{b}_mv": a for b, a in enumerate(amps)})
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
