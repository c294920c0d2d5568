# ----------------------------------------------------------------
# test_model.py: the phase-domain model and its measurements
# ----------------------------------------------------------------
# No kit runs: the Verilog-A model alone in ngspice, an RLC tank deck
# (tests/cases/model/rlc_tank.sp) and made-up waveforms.

import math
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from meas import model
from meas.raw import read_raw
from meas.spice import SimError

from helpers import bench_env

ROOT = Path(__file__).resolve().parent.parent
F0, Q, ETA = 11.5e9, 7.0, 0.45                 # a band-1-like oscillator
FL = F0 / (2 * Q) * ETA / math.sqrt(1 - ETA ** 2)   # Adler's half-range, output


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("osdi"))


def flat(eta=ETA, band=1):
    """Block-bench parameters with an injection path flat over frequency."""
    return {"band": band, "f0": F0, "q": Q, "eta": eta,
            "inj_f": np.array([14e9, 34e9]), "inj_t": np.array([1.0, 1.0])}


def test_model_compiles(osdi):
    assert osdi.is_file() and osdi.stat().st_size > 0


@pytest.mark.parametrize("offset, locks", [(0.0, True), (0.8, True), (-0.8, True),
                                           (1.2, False), (-1.2, False)])
def test_model_locks_inside_adler_range_only(osdi, tmp_path, offset, locks):
    finj = 2 * (F0 + offset * FL)
    assert model.model_locked(osdi, tmp_path / "run", F0, Q, ETA, finj) is locks


def test_locked_phase_is_adlers(osdi, tmp_path):
    finj = 2 * (F0 + 0.5 * FL)
    model.model_locked(osdi, tmp_path / "run", F0, Q, ETA, finj)
    phi = read_raw(tmp_path / "run" / "run.raw").vec("v(phi)")[-1]
    assert phi == pytest.approx(math.asin(0.5), abs=1e-3)


def test_bisected_edges_match_closed_form(osdi, tmp_path):
    count = [0]
    with ThreadPoolExecutor(4) as pool:
        lo, hi = model.model_edges(osdi, tmp_path, [flat()], count, pool)[1]
    # Within a few MHz outside an edge the phase slips so slowly that the last 2 ns of
    # 16 ns read as locked, for the model as for the transistors: one step more.
    tol = 2 * model.RESOLUTION
    assert lo == pytest.approx(2 * (F0 - FL), abs=tol)
    assert hi == pytest.approx(2 * (F0 + FL), abs=tol)
    assert count[0] < 60


def test_eta_of_one_or_more_is_an_error(osdi, tmp_path):
    with pytest.raises(SimError, match="eta"):
        model.model_locked(osdi, tmp_path / "run", F0, Q, 1.0, 2 * F0)


def test_eta_follows_the_injection_path_and_stays_inside_its_sweep():
    p = flat()
    p["inj_f"], p["inj_t"] = np.array([20e9, 26e9]), np.array([2.0, 1.0])
    assert model.eta_at(p, 2 * F0) == pytest.approx(ETA)
    assert model.eta_at(p, 20e9) == pytest.approx(ETA * 2.0 / 1.5)     # 1.5 at 2 f0 = 23 GHz
    with pytest.raises(SimError, match="outside"):
        model.eta_at(p, 27e9)


def test_tank_figures_of_an_rlc(tmp_path):
    shutil.copy(ROOT / "tests" / "cases" / "model" / "rlc_tank.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rlc_tank.sp"], cwd=tmp_path, capture_output=True, check=True)
    raw = read_raw(tmp_path / "run.raw")
    z = np.abs(raw.vec("v(p)") - raw.vec("v(n)"))
    fres, h0, f_lo, f_hi = model.peak_and_band(raw.scale.real, z)
    assert fres == pytest.approx(1 / (2 * math.pi * math.sqrt(450e-12 * 400e-15)), rel=1e-4)
    assert h0 == pytest.approx(500, rel=1e-3)
    assert fres / (f_hi - f_lo) == pytest.approx(500 * math.sqrt(400e-15 / 450e-12), rel=5e-3)


def test_harmonics_and_frequency_of_a_known_wave():
    f = 11.5e9
    t = np.sort(np.random.default_rng(1).uniform(0, 3e-9, 40000))
    x = 1.2 + 0.4 * np.cos(2 * np.pi * f * t + 0.3) + 0.05 * np.cos(4 * np.pi * f * t - 1.0)
    c = model.harmonics(t, x, f, t[-1], 20, 3)
    assert c[0].real == pytest.approx(1.2, abs=1e-4)
    assert abs(c[1]) == pytest.approx(0.4, rel=1e-3)
    assert np.angle(c[1]) == pytest.approx(0.3, abs=1e-3)
    assert abs(c[2]) == pytest.approx(0.05, rel=1e-2)
    assert np.angle(c[2]) == pytest.approx(-1.0, abs=1e-2)
    assert abs(c[3]) < 1e-4
    assert model.rising_frequency(t, x - 1.2, 1e-9) == pytest.approx(f, rel=1e-4)


def test_pumped_current_is_the_turning_part_in_quadrature():
    # V of ip - in at 0 rad; B does not turn with the LO phase and moves no edge.
    wave = {n: np.zeros(2, complex) for n in model.TANKS}
    wave["ip"][1], wave["in"][1] = 0.35, -0.35
    b, a, c = 0.4e-3 + 0.01e-3j, 0.8e-3 * np.exp(0.2j), 0.1e-3 * np.exp(-0.7j)
    th = np.radians(model.PHASES)
    runs = [(b + a * np.exp(1j * x) + c * np.exp(-1j * x), 0j) for x in th]
    i_inj, resid = model.pumped_current({"wave": wave}, runs)
    best = max(abs((a * np.exp(1j * x) + c * np.exp(-1j * x)).imag)
               for x in np.radians(np.arange(0, 360, 0.01)))
    assert i_inj == pytest.approx(best, rel=1e-6)
    assert resid < 1e-12


def test_range_figures_count_a_gap():
    ghz = 1e9
    edges = {0: (21.3 * ghz, 22.5 * ghz), 1: (22.2 * ghz, 23.4 * ghz),
             2: (23.5 * ghz, 25.0 * ghz), 3: (24.6 * ghz, 26.3 * ghz)}
    fig = model.range_figures(edges)
    assert fig["min_width_ghz"] == pytest.approx(1.2)
    assert fig["min_overlap_mhz"] == pytest.approx(-100)
    # the gap between bands 1 and 2 breaks the span: the longer piece is 23.5-26.3
    assert (fig["union_lo_ghz"], fig["union_hi_ghz"]) == (pytest.approx(23.5), pytest.approx(26.3))


def test_failed_ngspice_run_makes_model_bench_fail_with_nan(tmp_path):
    env = bench_env(tmp_path)
    proc = subprocess.run([sys.executable, str(ROOT / "meas" / "model.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    figs = dict(ln.split(" = ") for ln in proc.stdout.splitlines() if " = " in ln)
    assert set(figs) == set(model.FIGURES)
    assert all(v == "nan" for v in figs.values()), figs
    assert "unknown subckt" in proc.stderr.lower()
