# ----------------------------------------------------------------
# test_quadsens.py: deck edits of the sensitivity runs
# ----------------------------------------------------------------

from pathlib import Path

import os

import pytest

from meas.quadsens import (LEVERS, draws_deck, edit_cells, edit_run, parse_show, stats_lines,
                           unrecordable)

CASE = Path(__file__).resolve().parent / "cases" / "quadsens"
RUN = (CASE / "run.sp").read_text()
CELLS = (CASE / "cells.spice").read_text()


def line_of(text, first):
    return next(ln for ln in text.splitlines() if ln.split()[:1] == [first])


def test_skew_scales_one_tank():
    out = edit_run(RUN, {"lskew": {"Q": -0.1}})
    assert "l={450p*0.99900000}" in line_of(out, "xlqp")
    assert "l={450p*0.99900000}" in line_of(out, "xlqn")
    assert line_of(out, "xlip").endswith("l=450p")


def test_sample_takes_mismatch_libraries_but_not_the_diodes():
    out = edit_run(RUN, {"seed": 70001})
    assert "cornerMOSlv.lib mos_tt_mismatch" in out
    assert "cornerDIO.lib dio_tt\n" in out
    assert ".option seed=70001" in out


def test_extra_vectors_are_saved_and_written():
    out = edit_run(RUN, {})
    assert ".save v(xdut.cs)" in out
    assert line_of(out, "write").endswith("v(xdut.cs) v(xdut.gp) v(xdut.gn)")


def test_threshold_step_is_a_gate_source_of_the_right_sign():
    out = edit_cells(CELLS, {"dev": [("XNI1a", "dvt", 5), ("XPM1a", "dvt", 5)]})
    assert "vdvt_XNI1a dvt_XNI1a in -5m" in out          # NMOS: less gate drive
    assert "vdvt_XPM1a dvt_XPM1a gp 5m" in out           # PMOS: less gate drive
    assert line_of(out, "XNI1a").split()[2] == "dvt_XNI1a"
    assert line_of(out, "XNI2a").split()[2] == "ip"


def test_length_step():
    out = edit_cells(CELLS, {"dev": [("XNI1a", "dl", 2)]})
    assert " l=0.13200u " in line_of(out, "XNI1a")
    assert " l=0.13u " in line_of(out, "XNI2a")


def test_width_step():
    out = edit_cells(CELLS, {"dev": [("XPM1a", "dw", 4)]})
    assert " w=2.00400u " in line_of(out, "XPM1a")
    assert " l=0.13u " in line_of(out, "XPM1a")


@pytest.mark.skipif("PDK_ROOT" not in os.environ, reason="the kit's models")
def test_mobility_step_runs_a_copy_of_the_kit_subcircuit():
    out = edit_cells(CELLS, {"dev": [("XNI1a", "du", 0.5)]})
    assert line_of(out, "XNI1a").split()[5] == "sg13_lv_nmos_du"
    assert line_of(out, "XNI1a").endswith(" fu=1.0050000")
    assert line_of(out, "XNI2a").split()[5] == "sg13_lv_nmos"
    assert out.count(".subckt sg13_lv_nmos_du d g s b\n+ fu=1 dvto=0\n") == 1
    assert "factuo=1\n" not in out and "factuo=fu" in out
    assert ".subckt sg13_lv_pmos_du" not in out
    out = edit_cells(CELLS, {"dev": [("XPM1a", "dvto", 5)]})
    assert line_of(out, "XPM1a").endswith(" dvto=5m") and "delvto=dvto" in out
    with pytest.raises(ValueError):
        edit_cells(CELLS, {"dev": [("XNI1a", "du", 0.5)], "seed": 7})


def test_draws_deck_shows_and_runs_nothing():
    out = draws_deck(RUN, 70001)
    assert "cornerMOSlv.lib mos_tt_mismatch" in out and ".option seed=70001" in out
    assert "show n.xdut.xcore.xni1a.nsg13_lv_nmos : delvto factuo w l" in out
    assert "show n.xdut.xcore.xpm4f.nsg13_lv_pmos : delvto factuo w l" in out
    assert "\nrun\n" not in out and "write op235" not in out


def test_group_keeps_only_its_devices_drawn():
    out = edit_cells(CELLS, {"group": "pairs"})
    assert not line_of(out, "XNI1a").endswith("mm_ok=0")
    for dev in ("XPM1a", "XNT", "XCFIP", "xm1a"):
        assert line_of(out, dev).endswith("mm_ok=0")


def test_unknown_device_or_lever_fails():
    with pytest.raises(ValueError):
        edit_cells(CELLS, {"dev": [("XNQ9z", "dvt", 5)]})
    with pytest.raises(ValueError):
        edit_cells(CELLS.replace("m=60 ", "m=61 "), {"sub": LEVERS["tail5"]})


def test_an_unlocked_run_is_not_recorded():
    lines = ["base core_delta_deg=-89.77938 phase_err_deg=0.17", "I+0.1 core_delta_deg=nan"]
    assert unrecordable(lines) == ["I+0.1"]
    assert unrecordable(lines[:1]) == []
