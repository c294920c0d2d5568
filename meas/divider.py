# ----------------------------------------------------------------
# divider.py: the divider's figures from one run
# ----------------------------------------------------------------
# The figures follow the specification's definitions; sequence (design review D3) and
# core_delta_deg (the core's own Q - I phase) are the project's own.

from __future__ import annotations

import math

import numpy as np

from .ilfd import amp_imb_db, judge, phase_err_deg, q_lags_i, quad_delta_deg, worse

PAIRS = {"rxi": ("rxi_p", "rxi_n"), "rxq": ("rxq_p", "rxq_n"),
         "txi": ("txi_p", "txi_n"), "txq": ("txq_p", "txq_n")}
WINDOW = 2e-9          # lock window
IREF = 100e-6          # bench reference current
AMP_FLOOR = 0.05       # V: a fifth of the swing limit

FIGURES = ["drift_deg", "phase_err_deg", "amp_imb_db", "sequence", "swing_mv", "power_mw",
           "delta_rx_deg", "delta_tx_deg", "core_delta_deg"]
# supply split: block group and its 0 V source in ip/addivq.sp
SPLIT = {"core": "vscore", "inj": "vsinj", "buf": "vsbuf", "seq": "vsseq", "bias": "vsbias",
         "ctrl": "vsctrl"}
SPLIT_FIGURES = [f"i_{k}_ma" for k in SPLIT] + ["i_supply_ma"]
SPLIT_TOL = 1e-6       # A: the groups' sum against the supply's current


def nan_result(status="error", reason=""):
    out = {k: math.nan for k in FIGURES}
    out["status"], out["reason"] = status, reason
    return out


def _vec(raw, name, prefix=""):
    return raw.vec(f"v({prefix}{name})")


def mean_last(t, x, stop, window=WINDOW):
    """Time average of x over the last window before stop (trapezoids)."""
    last = t >= stop - window
    tl, xl = t[last], x[last]
    return np.sum(0.5 * (xl[1:] + xl[:-1]) * np.diff(tl)) / (tl[-1] - tl[0])


def supply_split(raw, stop, prefix="xdut.", supply="vdd"):
    """Each block group's supply current in mA, over the same window as power_mw.

    (figures, reason): all nan with a reason when a source is missing or the groups
    do not add up to the supply's current.
    """
    out = {k: math.nan for k in SPLIT_FIGURES}
    names = [f"i(v.{prefix}{src})" for src in SPLIT.values()] + [f"i({supply})"]
    missing = [n for n in names if not raw.has(n)]
    if missing:
        return out, f"supply split: no vector {', '.join(missing)}"
    t = raw.time
    # the split sources carry current into their + node (vdd): positive for a load
    parts = {k: mean_last(t, raw.vec(f"i(v.{prefix}{src})"), stop) for k, src in SPLIT.items()}
    total = -mean_last(t, raw.vec(f"i({supply})"), stop)
    if not all(map(math.isfinite, list(parts.values()) + [total])):
        return out, "supply split: a current is not finite"
    if abs(sum(parts.values()) - total) > SPLIT_TOL:
        return out, (f"supply split: the groups add up to {1e3 * sum(parts.values()):.6f} mA, "
                     f"the supply delivers {1e3 * total:.6f} mA")
    out.update({f"i_{k}_ma": 1e3 * v for k, v in parts.items()})
    out["i_supply_ma"] = 1e3 * total
    return out, ""


def measure(raw, f_in, stop, vdd, prefix="", supply="vdd"):
    """FIGURES of one Raw, with 'status' and 'reason'; prefix '' for top-level pins.

    Unlocked: nan phase and amplitude figures. Error: nan for all.
    """
    t = raw.time
    waves = {k: _vec(raw, p, prefix) - _vec(raw, n, prefix) for k, (p, n) in PAIRS.items()}
    res = judge(t, waves, f_in / 2, stop, window=WINDOW, amp_floor=AMP_FLOOR)
    if res.error:
        return nan_result("error", res.reason)
    out = nan_result(res.status, res.reason)
    out["drift_deg"] = res.drift_deg
    # power
    if raw.has(f"i({supply})"):
        # ngspice's source current flows into the + node: the supply delivers -i(vdd)
        i_supply = -mean_last(t, raw.vec(f"i({supply})"), stop)
        out["power_mw"] = 1e3 * vdd * (i_supply + IREF)
    # core's own quadrature
    if raw.has("v(xdut.ip)") and raw.has("v(xdut.qp)"):
        core = {"i": raw.vec("v(xdut.ip)") - raw.vec("v(xdut.in)"),
                "q": raw.vec("v(xdut.qp)") - raw.vec("v(xdut.qn)")}
        cres = judge(t, core, f_in / 2, stop, window=WINDOW, amp_floor=AMP_FLOOR)
        if cres.locked:
            out["core_delta_deg"] = quad_delta_deg(cres.phase_deg["i"], cres.phase_deg["q"])
    if not res.locked:
        return out
    # quadrature, imbalance, sequence, swing
    d_rx = quad_delta_deg(res.phase_deg["rxi"], res.phase_deg["rxq"])
    d_tx = quad_delta_deg(res.phase_deg["txi"], res.phase_deg["txq"])
    out["delta_rx_deg"], out["delta_tx_deg"] = d_rx, d_tx
    out["phase_err_deg"] = worse(phase_err_deg(d_rx), phase_err_deg(d_tx))
    out["amp_imb_db"] = worse(amp_imb_db(res.amp["rxi"], res.amp["rxq"]),
                              amp_imb_db(res.amp["txi"], res.amp["txq"]))
    out["sequence"] = int(q_lags_i(d_rx) and q_lags_i(d_tx))
    out["swing_mv"] = 1e3 * min(res.swing.values())
    return out
