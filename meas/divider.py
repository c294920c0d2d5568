"""The divider's figures from one run: lock, quadrature, imbalance, sequence, swing, power.

Every bench of addivq reads its runs through measure(): the four differential outputs
(rxi, rxq, txi, txq: v(p) - v(n) of the pins) are judged at exactly f_in / 2 over the
last 2 ns (meas.ilfd.judge), and the figures follow the specification's definitions
("The check", "Definitions that the figures follow"):

    phase_err_deg  sign(Δ)·(|Δ| − 90°), Δ = φ(Q) − φ(I) wrapped to (−180°, 180°], for the
                   receive and the transmit pair; the pair of larger magnitude gives it
    amp_imb_db     20·log10(A(Q)/A(I)), the same way
    swing_mv       smallest per-cycle peak of |v(p) − v(n)| over the four outputs
    power_mw       vdd × mean supply current over the last 2 ns + vdd × iref

and the project adds:

    sequence       1 when the delivered Q lags I by about 90° on both pairs (RX and TX),
                   else 0 (design review D3: the receiver must never get the image)
    core_delta_deg Δ of the core's own tanks (ip/in against qp/qn), when the run saved them

An unlocked run prints nan for the phase and amplitude figures (its drift and power are
still real); an error prints nan for everything.
"""

from __future__ import annotations

import math

import numpy as np

from .ilfd import amp_imb_db, judge, phase_err_deg, q_lags_i, quad_delta_deg, worse

PAIRS = {"rxi": ("rxi_p", "rxi_n"), "rxq": ("rxq_p", "rxq_n"),
         "txi": ("txi_p", "txi_n"), "txq": ("txq_p", "txq_n")}
WINDOW = 2e-9          # the specification's lock window
IREF = 100e-6          # the reference current of the specification's bench
AMP_FLOOR = 0.05       # V: an output below 50 mV (a fifth of the swing limit) is dead

FIGURES = ["drift_deg", "phase_err_deg", "amp_imb_db", "sequence", "swing_mv", "power_mw",
           "delta_rx_deg", "delta_tx_deg", "core_delta_deg"]


def nan_result(status="error", reason=""):
    out = {k: math.nan for k in FIGURES}
    out["status"], out["reason"] = status, reason
    return out


def _vec(raw, name, prefix=""):
    return raw.vec(f"v({prefix}{name})")


def measure(raw, f_in, stop, vdd, prefix="", supply="vdd"):
    """Figures of one run from its Raw (meas.raw.read_raw). prefix: '' for the pins of
    the deck's top level. Returns a dict of FIGURES plus 'status' and 'reason'."""
    t = raw.time
    waves = {k: _vec(raw, p, prefix) - _vec(raw, n, prefix) for k, (p, n) in PAIRS.items()}
    res = judge(t, waves, f_in / 2, stop, window=WINDOW, amp_floor=AMP_FLOOR)
    if res.error:
        return nan_result("error", res.reason)
    out = nan_result(res.status, res.reason)
    out["drift_deg"] = res.drift_deg
    last = t >= stop - WINDOW
    if raw.has(f"i({supply})"):
        # ngspice's source current flows into the + node: the supply delivers -i(vdd)
        tl, il = t[last], raw.vec(f"i({supply})")[last]
        i_supply = -np.sum(0.5 * (il[1:] + il[:-1]) * np.diff(tl)) / (tl[-1] - tl[0])
        out["power_mw"] = 1e3 * vdd * (i_supply + IREF)
    if raw.has("v(xdut.ip)") and raw.has("v(xdut.qp)"):
        core = {"i": raw.vec("v(xdut.ip)") - raw.vec("v(xdut.in)"),
                "q": raw.vec("v(xdut.qp)") - raw.vec("v(xdut.qn)")}
        cres = judge(t, core, f_in / 2, stop, window=WINDOW, amp_floor=AMP_FLOOR)
        if cres.locked:
            out["core_delta_deg"] = quad_delta_deg(cres.phase_deg["i"], cres.phase_deg["q"])
    if not res.locked:
        return out
    d_rx = quad_delta_deg(res.phase_deg["rxi"], res.phase_deg["rxq"])
    d_tx = quad_delta_deg(res.phase_deg["txi"], res.phase_deg["txq"])
    out["delta_rx_deg"], out["delta_tx_deg"] = d_rx, d_tx
    out["phase_err_deg"] = worse(phase_err_deg(d_rx), phase_err_deg(d_tx))
    out["amp_imb_db"] = worse(amp_imb_db(res.amp["rxi"], res.amp["rxq"]),
                              amp_imb_db(res.amp["txi"], res.amp["txq"]))
    out["sequence"] = int(q_lags_i(d_rx) and q_lags_i(d_tx))
    out["swing_mv"] = 1e3 * min(res.swing.values())
    return out
