# ----------------------------------------------------------------
# test_trim.py: the trim benches' codes and steps
# ----------------------------------------------------------------

import math

from meas.trim import code_params, code_phase, forced, steps
from meas.trimres import best_code, params

W_I = [0.5, 1.0, 2.0, 4.0]
W_Q = [-0.5, -1.0, -2.0, -4.0]


def test_code_params_sign_and_bits():
    assert code_params(5) == (".param tn4=0 tn3=0 tn2=1 tn1=0 tn0=1 "
                              "tr4=0 tr3=0 tr2=1 tr1=0 tr0=1 force=1")
    assert code_params(-15, -1).startswith(".param tn4=1 tn3=1 tn2=1 tn1=1 tn0=1 tr4=1")
    assert code_params(-15, -1).endswith("force=-1")


def test_trimres_codes_apart():
    assert params(3, -2, -1) == (".param tn4=0 tn3=0 tn2=0 tn1=1 tn0=1 "
                                 "tr4=1 tr3=0 tr2=0 tr1=1 tr0=0 force=-1")


def test_code_phase_sums_bits_of_its_tank():
    assert code_phase(0, W_I, W_Q) == 0
    assert code_phase(5, W_I, W_Q) == 2.5
    assert code_phase(-6, W_I, W_Q) == -3.0


def test_binary_weights_step_evenly_and_a_heavy_bit_is_not_monotone():
    st = steps(W_I, W_Q)
    assert len(st) == 30 and min(st) == max(st) == 0.5
    bad = steps([0.5, 1.0, 2.0, 2.5], W_Q)
    assert min(bad) < 0


def test_best_code_cancels_the_error():
    import meas.trimres as tr
    assert best_code(0.1) == 0
    assert code_phase(best_code(-2.0), tr.W_I, tr.W_Q) > 1.5
    assert code_phase(best_code(3.0), tr.W_I, tr.W_Q) < -2.5


def test_forced_reads_the_core_and_the_delivered_sequence():
    locked = {"status": "locked", "core_delta_deg": -90.0, "sequence": 1}
    assert forced(locked, 1) == 1 and forced(locked, -1) == 0
    assert forced(dict(locked, sequence=0), 1) == 0
    assert math.isnan(forced({"status": "unlocked"}, 1))


def test_an_unlocked_bit_leaves_the_step_figures_nan(monkeypatch, capsys):
    import meas.trim as trim
    runs = {"c0": 0.0, "pos": 7.6, "neg": -7.6, "i0": 0.5, "i1": 1.0, "i2": 2.0, "i3": 4.0,
            "q0": -0.5, "q1": -1.0, "q2": -2.0, "q3": math.nan}

    def fake_parallel(fn, items, jobs=None):
        return [(k, {"reason": "", "status": "unlocked" if math.isnan(runs[k]) else "locked",
                     "phase_err_deg": runs[k]}) for k, _ in items]
    monkeypatch.setattr(trim, "env", lambda: {"corner": "tt"})
    monkeypatch.setattr(trim, "parallel", fake_parallel)
    assert trim.main() == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    for name in ("max_step_deg", "min_step_deg", "monotone", "superpos_err_deg"):
        assert out[name].lower() == "nan", name
    assert float(out["span_pos_deg"]) == 7.6
