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


def nan_result(status="error", reason=""):
    out = {k: math.nan for k in FIGURES}
    out["status"], out["reason"] = status, reason
    return out


def _vec(raw, name, prefix=""):
    return raw.vec(f"v({prefix}{name})")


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
    last = t >= stop - WINDOW
    if raw.has(f"i({supply})"):
        # ngspice's source current flows into the + node: the supply delivers -i(vdd)
        tl, il = t[last], raw.vec(f"i({supply})")[last]
        i_supply = -np.sum(0.5 * (il[1:] + il[:-1]) * np.diff(tl)) / (tl[-1] - tl[0])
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
