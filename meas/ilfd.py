"""Lock judgement and quadrature figures of the divider outputs.

Phase convention: an output is written x(t) = A·cos(2πf·t + φ) + c, with φ referred
to absolute time t. If the output runs at exactly f, φ is constant; an output at
f + δf shows φ growing by 360°·δf per second. The phase is taken at exactly half
the input frequency, f = f_in / 2.

Locked (specification, "Definitions that the figures follow"): the phase of each
output at f drifts by less than 5° peak to peak over the last 2 ns of the run. To
this the design review (D8) adds an amplitude floor: an output whose mean fitted
amplitude is below the floor is unlocked, whatever its phase does.

Every run ends as one of three outcomes:
    locked    every output passes the drift limit and the amplitude floor;
    unlocked  the data are good but some output fails either test;
    error     the data cannot be judged (NaN or inf, too few points, time not
              increasing, or data that do not reach the stop time).
judge() never raises for bad data: it returns status "error" with the reason, and
the bench turns that into nan figures and a non-zero exit. It raises ValueError
only for a wrong call (no waves, a non-positive frequency or window).
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

STOP_TOL = 1e-3          # data may end short of stop by at most 0.1 % of stop
MIN_POINTS_PER_PERIOD = 8  # fewer simulator points than this per output period: error


def window_phases(t, x, f, t0, t1, points_per_period=64):
    """Phase and amplitude of x at frequency f in consecutive one-period windows.

    x is resampled linearly onto a uniform grid of points_per_period points a period,
    and in each window [t0 + k/f, t0 + (k+1)/f] lying inside [t0, t1] the least-squares
    fit x ≈ a·cos(2πft) + b·sin(2πft) + c gives x ≈ A·cos(2πft + φ) + c with
    A = √(a² + b²) and φ = atan2(−b, a).

    Returns (t_centre, phase_rad, amplitude), one entry per window. Raises ValueError
    when [t0, t1] is not inside the data or holds no whole period.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    period = 1.0 / f
    n_win = int(math.floor((t1 - t0) * f * (1 + 1e-9)))
    if n_win < 1:
        raise ValueError(f"[{t0:.6g}, {t1:.6g}] s holds no whole period at {f:.6g} Hz")
    if t0 < t[0] or t0 + n_win * period > t[-1] + 1e-6 * period:
        raise ValueError(f"[{t0:.6g}, {t1:.6g}] s is not inside the data "
                         f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    n = int(points_per_period)
    grid = t0 + np.arange(n_win * n) * (period / n)
    xg = np.interp(grid, t, x).reshape(n_win, n)
    wt = 2 * np.pi * f * grid.reshape(n_win, n)
    phase = np.empty(n_win)
    amp = np.empty(n_win)
    for k in range(n_win):
        design = np.column_stack([np.cos(wt[k]), np.sin(wt[k]), np.ones(n)])
        (a, b, _c), *_ = np.linalg.lstsq(design, xg[k], rcond=None)
        phase[k] = math.atan2(-b, a)
        amp[k] = math.hypot(a, b)
    centre = t0 + (np.arange(n_win) + 0.5) * period
    return centre, phase, amp


def cycle_peaks(t, x, f, t0, t1):
    """Peak of |x| in each one-period window [t0 + k/f, t0 + (k+1)/f] inside [t0, t1].

    Taken over the simulator's own points in the window and x interpolated at its ends.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    period = 1.0 / f
    n_win = int(math.floor((t1 - t0) * f * (1 + 1e-9)))
    peaks = np.empty(n_win)
    for k in range(n_win):
        a, b = t0 + k * period, t0 + (k + 1) * period
        inside = np.abs(x[(t >= a) & (t <= b)])
        ends = np.abs(np.interp([a, b], t, x))
        peaks[k] = max(inside.max(initial=0.0), ends.max())
    return peaks


@dataclass
class Outcome:
    """Result of judge(); angles in degrees, amplitudes in volts.

    drift_deg  largest peak-to-peak unwrapped phase drift over the outputs
    drift      per output: peak-to-peak unwrapped phase drift
    phase_deg  per output: circular mean of the window phases
    amp        per output: mean fitted amplitude at f
    swing      per output: smallest per-cycle peak of |x| over the window
    """

    status: str                      # "locked" | "unlocked" | "error"
    reason: str = ""
    drift_deg: float = math.nan
    phase_deg: dict = field(default_factory=dict)
    amp: dict = field(default_factory=dict)
    swing: dict = field(default_factory=dict)
    drift: dict = field(default_factory=dict)
    f_out: float = math.nan
    t0: float = math.nan
    t1: float = math.nan
    n_windows: int = 0

    @property
    def locked(self) -> bool:
        return self.status == "locked"

    @property
    def error(self) -> bool:
        return self.status == "error"


def judge(t, waves, f_out, stop, window=2e-9, drift_limit_deg=5.0, amp_floor=0.02,
          points_per_period=64) -> Outcome:
    """Judge lock of every output over the last `window` seconds before `stop`.

    waves: dict output name -> differential waveform (e.g. v(p) - v(n)) on the times t.
    Locked when, for every output, the peak-to-peak drift of its phase at f_out is below
    drift_limit_deg and its mean fitted amplitude at f_out is at least amp_floor volts.
    Bad data give status "error" (see the module text); this function does not raise
    for them.
    """
    if not waves:
        raise ValueError("judge: no waves")
    if not (f_out > 0 and window > 0 and stop > 0):
        raise ValueError("judge: f_out, window and stop must be positive")

    def error(reason):
        return Outcome("error", reason, f_out=f_out)

    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        return error("fewer than two time points")
    if not np.all(np.isfinite(t)):
        return error("NaN or inf in time")
    if np.any(np.diff(t) <= 0):
        return error("time not strictly increasing")
    if t[-1] < stop - STOP_TOL * stop:
        return error(f"data end at {t[-1]:.6g} s, short of stop {stop:.6g} s")
    t1 = min(stop, t[-1])
    t0 = t1 - window
    if t0 < t[0]:
        return error(f"data start at {t[0]:.6g} s, after the window start {t0:.6g} s")
    n_in = int(np.count_nonzero((t >= t0) & (t <= t1)))
    if n_in < MIN_POINTS_PER_PERIOD * window * f_out:
        return error(f"{n_in} points in the window, fewer than {MIN_POINTS_PER_PERIOD} "
                     f"a period at {f_out:.6g} Hz")

    out = Outcome("locked", f_out=f_out, t0=t0, t1=t1)
    for name, x in waves.items():
        x = np.asarray(x, dtype=float)
        if x.shape != t.shape:
            return error(f"{name}: {x.size} samples for {t.size} time points")
        if not np.all(np.isfinite(x)):
            return error(f"{name}: NaN or inf")
        try:
            _, ph, amp = window_phases(t, x, f_out, t0, t1, points_per_period)
        except ValueError as exc:
            return error(f"{name}: {exc}")
        if ph.size < 2:
            return error(f"window {window:.6g} s holds fewer than two periods")
        out.n_windows = ph.size
        out.drift[name] = float(np.degrees(np.ptp(np.unwrap(ph))))
        out.phase_deg[name] = float(np.degrees(np.angle(np.mean(np.exp(1j * ph)))))
        out.amp[name] = float(np.mean(amp))
        out.swing[name] = float(np.min(cycle_peaks(t, x, f_out, t0, t1)))
    out.drift_deg = max(out.drift.values())

    why = [f"{n}: drift {d:.3g} deg >= {drift_limit_deg:g}" for n, d in out.drift.items()
           if not d < drift_limit_deg]
    why += [f"{n}: amplitude {a:.3g} V < floor {amp_floor:g}" for n, a in out.amp.items()
            if a < amp_floor]
    if why:
        out.status, out.reason = "unlocked", "; ".join(why)
    return out


def _wrap180(d):
    """Wrap degrees to (-180, 180]."""
    w = np.mod(np.asarray(d, dtype=float) + 180.0, 360.0) - 180.0
    w = np.where(w == -180.0, 180.0, w)
    return float(w) if w.ndim == 0 else w


def quad_delta_deg(phi_i_deg, phi_q_deg):
    """Δ = φ(Q) − φ(I), wrapped to (−180°, 180°]."""
    return _wrap180(np.asarray(phi_q_deg, dtype=float) - np.asarray(phi_i_deg, dtype=float))


def phase_err_deg(delta_deg):
    """Quadrature phase error, specification's definition: sign(Δ)·(|Δ| − 90°).

    +93° and −93° give +3° and −3°; +87° and −87° give −3° and +3°. Note it reads 0
    for both Δ = +90° and Δ = −90°: the sequence is judged apart, by q_lags_i().
    sign(0) is taken as +1, so I and Q in phase (Δ = 0) read −90°, never 0.
    """
    d = np.asarray(delta_deg, dtype=float)
    e = np.where(d >= 0, 1.0, -1.0) * (np.abs(d) - 90.0)
    return float(e) if e.ndim == 0 else e


def q_lags_i(delta_deg) -> bool:
    """True when Δ lies in (−180°, 0): Q lags I, i.e. φ(Q) = φ(I) − 90° for ideal quadrature."""
    return bool(-180.0 < float(delta_deg) < 0.0)


def amp_imb_db(a_i, a_q):
    """I/Q amplitude imbalance 20·log10(A(Q)/A(I)) in dB; NaN unless both are positive."""
    if not (a_i > 0 and a_q > 0):
        return math.nan
    return 20.0 * math.log10(a_q / a_i)


def worse(rx, tx):
    """Of the receive and transmit values, the one of larger magnitude, sign kept.

    A NaN in either (an unlocked or failed pair) gives NaN.
    """
    if math.isnan(rx) or math.isnan(tx):
        return math.nan
    return rx if abs(rx) >= abs(tx) else tx
