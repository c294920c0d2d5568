# ----------------------------------------------------------------
# ilfd.py: lock judgement and quadrature figures
# ----------------------------------------------------------------
# Phase: x(t) = A·cos(2πf·t + φ) + c at f = f_in / 2, φ referred to absolute time, so an
# output off f drifts by 360°·δf a second. The amplitude floor (design review D8) joins
# the specification's drift test: a dead output with a steady phase is unlocked.

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

STOP_TOL = 1e-3            # allowed shortfall of stop
MIN_POINTS_PER_PERIOD = 8  # simulator points a period


def window_phases(t, x, f, t0, t1, points_per_period=64):
    """(t_centre, phase_rad, amplitude) of x at f in each whole period of [t0, t1].

    A least-squares fit of a·cos + b·sin + c on a uniform resampling. ValueError when
    [t0, t1] is outside the data or holds no whole period.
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
    """Peak of |x| in each whole period of [t0, t1], the ends interpolated."""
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
    """Result of judge(); degrees and volts, dicts by output."""

    status: str                                       # "locked" | "unlocked" | "error"
    reason: str = ""
    drift_deg: float = math.nan                       # worst output's drift
    phase_deg: dict = field(default_factory=dict)     # circular mean phase
    amp: dict = field(default_factory=dict)           # mean fitted amplitude
    swing: dict = field(default_factory=dict)         # smallest cycle peak
    drift: dict = field(default_factory=dict)         # peak-to-peak phase drift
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
    """Outcome of the waves (name -> waveform on t) over the last `window` before `stop`.

    Locked: every output drifts less than drift_limit_deg with a mean amplitude of at
    least amp_floor. Bad data give status "error"; ValueError only for a wrong call.
    """
    if not waves:
        raise ValueError("judge: no waves")
    if not (f_out > 0 and window > 0 and stop > 0):
        raise ValueError("judge: f_out, window and stop must be positive")

    def error(reason):
        return Outcome("error", reason, f_out=f_out)

    # data checks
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

    # per output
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

    # verdict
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
    """sign(Δ)·(|Δ| − 90°), the specification's quadrature error; sign(0) = +1.

    It reads 0 for Δ = ±90° (q_lags_i() judges the sequence) and −90° for Δ = 0.
    """
    d = np.asarray(delta_deg, dtype=float)
    e = np.where(d >= 0, 1.0, -1.0) * (np.abs(d) - 90.0)
    return float(e) if e.ndim == 0 else e


def q_lags_i(delta_deg) -> bool:
    """True for Δ in (−180°, 0): Q lags I."""
    return bool(-180.0 < float(delta_deg) < 0.0)


def amp_imb_db(a_i, a_q):
    """20·log10(A(Q)/A(I)) in dB; NaN unless both are positive."""
    if not (a_i > 0 and a_q > 0):
        return math.nan
    return 20.0 * math.log10(a_q / a_i)


def worse(rx, tx):
    """Of rx and tx, the larger magnitude, sign kept; NaN if either is NaN."""
    if math.isnan(rx) or math.isnan(tx):
        return math.nan
    return rx if abs(rx) >= abs(tx) else tx
