# ----------------------------------------------------------------
# test_benches.py: failed runs make the benches fail (D8)
# ----------------------------------------------------------------
# The failing inputs are made here: a netlist file without the blocks (ngspice stops on
# the unknown subcircuits), and a real raw file of tests/cases/rc_tran.sp cut short.

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import bench_env, figures

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("bench", ["lockgrid", "edges", "quadkick", "startup", "d4core"])
def test_failed_ngspice_run_makes_command_bench_fail_with_nan(tmp_path, bench):
    proc = subprocess.run([sys.executable, str(ROOT / "meas" / f"{bench}.py")], cwd=ROOT,
                          env=bench_env(tmp_path), capture_output=True, text=True)
    assert proc.returncode != 0
    figs = figures(proc.stdout)
    assert figs, "the bench printed no figures"
    assert all(v == "nan" for v in figs.values()), figs
    assert "unknown subckt" in proc.stderr.lower()


@pytest.mark.parametrize("post", ["op235", "stability"])
def test_post_of_a_truncated_raw_file_fails_with_nan(tmp_path, post):
    subprocess.run(["ngspice", "-b", "-r", str(tmp_path / "full.raw"), str(ROOT / "tests" / "cases" / "rc_tran.sp")],
                   cwd=tmp_path, capture_output=True, check=True)
    data = (tmp_path / "full.raw").read_bytes()
    (tmp_path / f"{post}.raw").write_bytes(data[: len(data) // 2])
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    proc = subprocess.run([sys.executable, str(ROOT / "meas" / f"{post}.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    figs = figures(proc.stdout)
    assert figs, "the post printed no figures"
    assert all(v == "nan" for v in figs.values()), figs


def test_stability_post_fails_when_the_amplifier_does_not_respond(tmp_path):
    # a dead amplifier: gp - gn flat through the kick, bias lines settled
    from meas.raw import write_raw
    t = np.linspace(0, 12e-9, 12001)
    flat = np.full_like(t, 0.7)
    names = ["time", "v(agp)", "v(agn)", "v(xdut.vbn)", "v(xdut.vbc)", "v(xdut.vbt)", "v(xdut.vbm)"]
    write_raw(tmp_path / "stability.raw", names, [t, flat, flat, flat, flat, flat, flat])
    proc = subprocess.run([sys.executable, str(ROOT / "meas" / "stability.py")], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert figures(proc.stdout)["inj_ring_mv"] == "nan"


def test_op235_deck_post_and_lock_runs_share_one_stop():
    from meas import lockrun, op235
    deck = (ROOT / "benches" / "op235.sp").read_text()
    tstop = re.search(r"\btstop=([0-9.]+)n\b", deck)
    assert tstop, "benches/op235.sp sets no tstop in ns"
    assert float(tstop.group(1)) * 1e-9 == pytest.approx(op235.STOP, rel=1e-9)
    assert op235.STOP == lockrun.STOP
    # an edge search keeps its longer runs, and the model's runs follow it
    from meas import model
    assert lockrun.EDGE_STOP > lockrun.STOP
    assert f"{lockrun.EDGE_STOP:.6e}" in model.model_deck("x.osdi", 11.5e9, 7, 0.4, 23e9)
