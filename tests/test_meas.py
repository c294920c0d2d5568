# ----------------------------------------------------------------
# test_meas.py: tests of the measurement library
# ----------------------------------------------------------------
# Raw files are written by meas.raw.write_raw, or by ngspice from tests/cases/, always
# into pytest's temporary folder.

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import (RawError, amp_imb_db, judge, nan_figures, phase_err_deg, q_lags_i,
                  quad_delta_deg, read_plots, read_raw, run_ngspice, window_phases, worse)
from meas.raw import write_raw

CASES = Path(__file__).resolve().parent / "cases"
F_OUT = 12e9           # synthetic output: 24 GHz / 2
STOP = 10e-9


def ngspice_like_time(stop=STOP, seed=1):
    """Non-uniform steps as ngspice takes them: 0.2 to 1.5 ps, in runs of like size."""
    rng = np.random.default_rng(seed)
    steps = np.repeat(rng.uniform(0.2e-12, 1.5e-12, 4000), rng.integers(1, 12, 4000))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < stop]
    return np.append(t, stop)


def output(t, phase_deg, amp=0.3, f=F_OUT, offset=0.01):
    """A buffer output: fundamental plus some 2nd and 3rd harmonic and a DC offset."""
    w = 2 * np.pi * f * t + np.radians(phase_deg)
    return amp * np.cos(w) + 0.1 * amp * np.cos(2 * w + 0.3) + 0.05 * amp * np.cos(3 * w) + offset


def quad_waves(t, delta_deg, phi_i=20.0):
    return {"i": output(t, phi_i), "q": output(t, phi_i + delta_deg, amp=0.29)}


def quad_error(outcome):
    return phase_err_deg(quad_delta_deg(outcome.phase_deg["i"], outcome.phase_deg["q"]))


# 1. A known 3-degree quadrature error reads back as 3 degrees.
def test_known_3deg_error_reads_3deg():
    t = ngspice_like_time()
    out = judge(t, quad_waves(t, 93.0), F_OUT, STOP)
    assert out.status == "locked", out.reason
    assert quad_error(out) == pytest.approx(3.0, abs=0.05)
    assert out.drift_deg < 0.1
    assert amp_imb_db(out.amp["i"], out.amp["q"]) == pytest.approx(20 * math.log10(0.29 / 0.3), abs=0.01)


def test_window_phases_reads_absolute_phase():
    t = ngspice_like_time()
    _, ph, amp = window_phases(t, output(t, -40.0), F_OUT, 8e-9, 10e-9)
    assert ph.size == 24
    assert np.degrees(ph) == pytest.approx(-40.0, abs=0.05)
    assert amp == pytest.approx(0.3, rel=1e-3)


# 2. Swapping I and Q flips the sign.
def test_swapping_i_and_q_flips_sign():
    t = ngspice_like_time()
    waves = quad_waves(t, 93.0)
    straight = judge(t, waves, F_OUT, STOP)
    swapped = judge(t, {"i": waves["q"], "q": waves["i"]}, F_OUT, STOP)
    assert quad_error(straight) == pytest.approx(3.0, abs=0.05)
    assert quad_error(swapped) == pytest.approx(-3.0, abs=0.05)
    d = quad_delta_deg(straight.phase_deg["i"], straight.phase_deg["q"])
    assert not q_lags_i(d)
    assert q_lags_i(quad_delta_deg(swapped.phase_deg["i"], swapped.phase_deg["q"]))


# 3. An unlocked beat is reported as unlocked.
def test_output_at_12g2_measured_at_12g_is_unlocked():
    t = ngspice_like_time()
    waves = {"i": output(t, 0.0, f=12.2e9), "q": output(t, 90.0, f=12.2e9)}
    out = judge(t, waves, F_OUT, STOP)
    assert out.status == "unlocked"
    assert out.drift_deg > 100      # 360 deg x 0.2 GHz x 1.92 ns = 138 deg


def test_two_tone_beat_is_unlocked():
    t = ngspice_like_time()
    beat = output(t, 0.0) + 0.3 * output(t, 0.0, f=12.3e9, offset=0.0)
    out = judge(t, {"i": beat, "q": output(t, 90.0)}, F_OUT, STOP)
    assert out.status == "unlocked"
    assert "i: drift" in out.reason and "q:" not in out.reason


def test_slow_drift_of_3_5_deg_is_locked():
    # 5 MHz off f_out drifts 360 x 5e6 x 1.917e-9 = 3.45 deg over the 23 windows' centres
    t = ngspice_like_time()
    out = judge(t, {"i": output(t, 0.0, f=F_OUT + 5e6)}, F_OUT, STOP)
    assert out.status == "locked"
    assert out.drift_deg == pytest.approx(3.45, abs=0.1)


def test_slow_drift_of_5_5_deg_is_unlocked():
    t = ngspice_like_time()
    out = judge(t, {"i": output(t, 0.0, f=F_OUT + 8e6)}, F_OUT, STOP)
    assert out.status == "unlocked"
    assert out.drift_deg == pytest.approx(5.52, abs=0.1)


# 4. A truncated raw file fails.
def write_case(path, t, waves, ascii=False):
    write_raw(path, ["time"] + [f"v({n})" for n in waves], [t] + list(waves.values()), ascii=ascii)


def test_own_raw_file_reads_back(tmp_path):
    t = ngspice_like_time()
    waves = quad_waves(t, 93.0)
    for ascii in (False, True):
        path = tmp_path / f"ok_{ascii}.raw"
        write_case(path, t, waves, ascii=ascii)
        raw = read_raw(path, stop=STOP, names=["i", "V(Q)"])
        assert raw.names == ["time", "v(i)", "v(q)"]
        assert np.allclose(raw.time, t, rtol=1e-14, atol=0)
        assert np.allclose(raw.vec("q"), waves["q"], rtol=1e-14, atol=1e-18)


@pytest.mark.parametrize("ascii", [False, True], ids=["binary", "ascii"])
def test_truncated_own_raw_file_fails(tmp_path, ascii):
    t = ngspice_like_time()
    path = tmp_path / "cut.raw"
    write_case(path, t, quad_waves(t, 93.0), ascii=ascii)
    data = path.read_bytes()
    path.write_bytes(data[:-100])
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


def test_raw_file_cut_at_a_point_boundary_fails(tmp_path):
    t = ngspice_like_time()
    path = tmp_path / "cut.raw"
    write_case(path, t, quad_waves(t, 93.0))
    path.write_bytes(path.read_bytes()[:-3 * 8])       # exactly one point of 3 doubles
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


def test_header_of_a_killed_run_fails(tmp_path):
    # as a killed run leaves the header
    t = ngspice_like_time()
    path = tmp_path / "killed.raw"
    write_case(path, t, quad_waves(t, 93.0))
    data = path.read_bytes().replace(f"No. Points: {t.size}".encode(), b"No. Points: 0")
    path.write_bytes(data)
    with pytest.raises(RawError, match="zero points"):
        read_raw(path)
    path.write_bytes(data.replace(b"No. Points: 0", f"No. Points: {t.size // 2}".encode()))
    with pytest.raises(RawError, match="bytes after"):
        read_raw(path)
    path.write_bytes(b"Title: x\nDate: -\nPlotname: Transient Analysis\nFlags: real\nNo. Points: ")
    with pytest.raises(RawError):
        read_raw(path)


def test_truncated_ngspice_raw_file_fails(tmp_path):
    shutil.copy(CASES / "rc_tran.sp", tmp_path)
    run = run_ngspice("rc_tran.sp", tmp_path, "rc_tran.raw", stop=2e-9, names=["v(in)", "out", "v1#branch"])
    assert run.ok, run.reason
    assert run.raw.time[-1] == pytest.approx(2e-9)
    assert np.ptp(run.raw.vec("in")) == pytest.approx(0.6, rel=1e-3)
    path = tmp_path / "rc_tran.raw"
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


def test_ngspice_complex_raw_file_reads(tmp_path):
    shutil.copy(CASES / "rc_ac.sp", tmp_path)
    run = run_ngspice("rc_ac.sp", tmp_path, "rc_ac.raw")
    assert run.ok, run.reason
    f = run.raw.scale.real
    h = run.raw.vec("out") / run.raw.vec("in")
    assert np.allclose(h, 1 / (1 + 2j * np.pi * f * 1e3 * 10e-15), rtol=1e-6)


def test_nan_in_raw_file_fails(tmp_path):
    t = ngspice_like_time()
    x = output(t, 0.0)
    x[500] = np.nan
    write_case(tmp_path / "nan.raw", t, {"i": x})
    with pytest.raises(RawError, match="NaN"):
        read_raw(tmp_path / "nan.raw")


def test_time_not_increasing_fails(tmp_path):
    t = ngspice_like_time()
    t[700] = t[699]
    write_case(tmp_path / "dup.raw", t, {"i": output(t, 0.0)})
    with pytest.raises(RawError, match="strictly increasing"):
        read_raw(tmp_path / "dup.raw")


def test_missing_or_empty_file_and_vector_fail(tmp_path):
    with pytest.raises(RawError, match="no such file"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")
    t = ngspice_like_time()
    write_case(tmp_path / "ok.raw", t, {"i": output(t, 0.0)})
    with pytest.raises(RawError, match="no vector 'q'"):
        read_raw(tmp_path / "ok.raw", names=["q"])


# 5. A raw file that ends before its stop time is an error.
def test_raw_file_short_of_stop_fails(tmp_path):
    t = ngspice_like_time(stop=8e-9)
    path = tmp_path / "short.raw"
    write_case(path, t, quad_waves(t, 93.0))
    read_raw(path, stop=8e-9)                          # complete for its own stop
    with pytest.raises(RawError, match="short of stop"):
        read_raw(path, stop=STOP)


def test_judge_of_data_short_of_stop_is_error():
    t = ngspice_like_time(stop=8e-9)
    out = judge(t, quad_waves(t, 93.0), F_OUT, STOP)
    assert out.status == "error"
    assert "short of stop" in out.reason


def test_judge_of_bad_data_is_error():
    t = ngspice_like_time()
    waves = quad_waves(t, 93.0)
    waves["q"][-10] = np.inf
    assert judge(t, waves, F_OUT, STOP).status == "error"
    coarse = np.arange(0, STOP + 1e-15, 20e-12)        # 4 points a period at 12 GHz
    out = judge(coarse, quad_waves(coarse, 93.0), F_OUT, STOP)
    assert out.status == "error" and "points in the window" in out.reason


# 6. A dead output is unlocked.
def test_zero_output_is_unlocked():
    t = ngspice_like_time()
    waves = quad_waves(t, 93.0)
    waves["q"] = np.zeros_like(t)
    out = judge(t, waves, F_OUT, STOP)
    assert out.status == "unlocked"
    assert "q: amplitude" in out.reason


def test_weak_but_steady_output_is_unlocked():
    # 10 mV at exactly f_out: its phase is steady, but it is below the 20 mV floor
    t = ngspice_like_time()
    waves = quad_waves(t, 93.0)
    waves["q"] = 0.01 * np.cos(2 * np.pi * F_OUT * t)
    out = judge(t, waves, F_OUT, STOP)
    assert out.status == "unlocked"
    assert out.drift["q"] < 0.1
    assert out.reason.startswith("q: amplitude")


def test_swing_is_smallest_cycle_peak():
    t = ngspice_like_time()
    x = output(t, 0.0, offset=0.0) * (1 - 0.1 * (t > 9e-9))   # last ns 10 % lower
    out = judge(t, {"i": x}, F_OUT, STOP)
    peak = np.max(np.abs(output(np.linspace(0, 1 / F_OUT, 20001), 0.0, offset=0.0)))
    assert out.swing["i"] == pytest.approx(0.9 * peak, rel=2e-3)


# 7. A failed ngspice run is an error, and its figures print as nan.
def test_deck_with_unknown_model_is_error(tmp_path):
    shutil.copy(CASES / "model_missing.sp", tmp_path)
    run = run_ngspice("model_missing.sp", tmp_path, "model_missing.raw")
    assert run.status == "error"
    assert run.returncode != 0
    assert "could not find a valid modelname" in run.reason
    assert (tmp_path / "model_missing.log").is_file()


def test_timestep_too_small_is_error(tmp_path):
    shutil.copy(CASES / "tstep_small.sp", tmp_path)
    run = run_ngspice("tstep_small.sp", tmp_path, "tstep_small.raw", stop=2e-9)
    assert run.status == "error"
    assert "Timestep too small" in run.reason
    # the raw file it leaves is well formed, but ends at 0.5 ns: short of stop
    raw = read_raw(tmp_path / "tstep_small.raw")
    assert raw.time[-1] == pytest.approx(0.5e-9, rel=1e-3)
    with pytest.raises(RawError, match="short of stop"):
        read_raw(tmp_path / "tstep_small.raw", stop=2e-9)


def test_stale_raw_file_is_not_read(tmp_path):
    shutil.copy(CASES / "model_missing.sp", tmp_path)
    t = ngspice_like_time()
    write_case(tmp_path / "model_missing.raw", t, {"i": output(t, 0.0)})
    run = run_ngspice("model_missing.sp", tmp_path, "model_missing.raw")
    assert run.status == "error" and run.raw is None
    assert not (tmp_path / "model_missing.raw").exists()


def test_deck_that_writes_its_own_raw(tmp_path):
    deck = (CASES / "rc_tran.sp").read_text().replace(
        ".tran 1p 2n\n", ".control\ntran 1p 2n\nwrite own.raw v(out) v(nosuch)\n.endc\n")
    (tmp_path / "own.sp").write_text(deck)
    run = run_ngspice("own.sp", tmp_path, "own.raw")
    assert run.status == "error" and "nosuch" in run.reason    # write drops it with a warning
    (tmp_path / "own.sp").write_text(deck.replace(" v(nosuch)", ""))
    run = run_ngspice("own.sp", tmp_path, "own.raw", stop=2e-9, names=["out"])
    assert run.ok, run.reason


def test_nan_figures_print_nan(capsys):
    nan_figures(["phase_err_deg", "amp_imb_db"])
    assert capsys.readouterr().out == "phase_err_deg = nan\namp_imb_db = nan\n"


# Definitions of the quadrature figures.
def test_quadrature_definitions():
    assert quad_delta_deg(170.0, -170.0) == pytest.approx(20.0)
    assert quad_delta_deg(-170.0, 170.0) == pytest.approx(-20.0)
    assert quad_delta_deg(0.0, 180.0) == 180.0
    assert quad_delta_deg(0.0, -180.0) == 180.0
    assert phase_err_deg(93.0) == pytest.approx(3.0)
    assert phase_err_deg(-93.0) == pytest.approx(-3.0)
    assert phase_err_deg(87.0) == pytest.approx(-3.0)
    assert phase_err_deg(90.0) == 0.0 and phase_err_deg(-90.0) == 0.0
    # I and Q in phase is no quadrature at all: it must read a 90-degree error, not 0.
    assert phase_err_deg(0.0) == -90.0 and phase_err_deg(180.0) == 90.0
    assert q_lags_i(-90.0) and not q_lags_i(90.0) and not q_lags_i(180.0)
    assert amp_imb_db(0.3, 0.3 * 10 ** (0.5 / 20)) == pytest.approx(0.5)
    assert worse(-2.0, 1.5) == -2.0 and worse(1.0, -1.5) == -1.5
    assert math.isnan(worse(math.nan, 1.0))


def test_multi_plot_file_gives_last_transient(tmp_path):
    path = tmp_path / "multi.raw"
    t1, t2 = ngspice_like_time(stop=5e-9, seed=2), ngspice_like_time(seed=3)
    write_case(tmp_path / "a.raw", t1, {"i": output(t1, 0.0)}, ascii=True)
    write_case(tmp_path / "b.raw", t2, {"i": output(t2, 0.0)}, ascii=True)
    path.write_bytes((tmp_path / "a.raw").read_bytes() + (tmp_path / "b.raw").read_bytes())
    assert len(read_plots(path)) == 2
    assert read_raw(path).time[-1] == STOP
    assert read_raw(path, plot=0).time[-1] == 5e-9


# Supply split of op235: each group's 0 V source, mean over the last 2 ns.
def split_raw(path, ripple=True, core_ma=6.7):
    from meas.divider import SPLIT
    t = np.linspace(0, STOP, 20001)
    ma = {"core": core_ma, "inj": 5.5, "buf": 7.5, "seq": 0.3, "bias": 0.68, "ctrl": 0.09}
    cols, names = [t], ["time"]
    for k, src in SPLIT.items():
        i = 1e-3 * ma[k] * (1 + (0.2 * np.sin(2 * np.pi * 23.5e9 * t) if ripple else 0 * t))
        cols.append(i)
        names.append(f"i(v.xdut.{src})")
    cols.append(-1e-3 * (sum(ma.values()) - ma["core"] + 6.7) * np.ones_like(t))
    names.append("i(vdd)")
    write_raw(path, names, cols)
    return read_raw(path)


def test_supply_split_reads_each_group_and_checks_the_sum(tmp_path):
    from meas.divider import supply_split
    figs, why = supply_split(split_raw(tmp_path / "s.raw"), STOP)
    assert why == ""
    assert figs["i_core_ma"] == pytest.approx(6.7, rel=2e-3)
    assert figs["i_buf_ma"] == pytest.approx(7.5, rel=2e-3)
    assert figs["i_supply_ma"] == pytest.approx(20.77, rel=1e-6)


def test_supply_split_that_misses_the_total_is_nan(tmp_path):
    from meas.divider import supply_split
    figs, why = supply_split(split_raw(tmp_path / "s.raw", ripple=False, core_ma=6.6), STOP)
    assert "add up to" in why and all(math.isnan(v) for v in figs.values())


def test_supply_split_without_its_sources_is_nan(tmp_path):
    from meas.divider import supply_split
    t = np.linspace(0, STOP, 101)
    write_raw(tmp_path / "s.raw", ["time", "i(vdd)"], [t, -0.02 * np.ones_like(t)])
    figs, why = supply_split(read_raw(tmp_path / "s.raw"), STOP)
    assert "no vector i(v.xdut.vscore)" in why and all(math.isnan(v) for v in figs.values())
