# ----------------------------------------------------------------
# test_layout.py: tests of the extracted-netlist merge
# ----------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import simnet                                 # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "simnet"


def merged(tmp_path, extracted=CASES / "extracted.spice"):
    out = tmp_path / "sim.spice"
    simnet.main(str(extracted), str(CASES / "core.sp"), str(out))
    return out.read_text().splitlines()


def devices(lines):
    return {f.split()[0]: simnet.params(f.split()[6:]) | {"nets": f.split()[1:5]}
            for f in lines if " sg13_lv_" in f}


def test_fingers_merge_into_the_schematic_instances(tmp_path):
    d = devices(merged(tmp_path))
    assert sorted(d) == ["XN1a", "XN1b", "XU_XS"]
    assert d["XN1a"]["nets"] == ["a", "g", "b", "vss"]
    # one instance: its drawn 2 um finger twice, as the fingers simulate apart
    assert d["XN1a"]["w"] == "2u" and d["XN1a"]["m"] == "2" and d["XN1a"]["ng"] == "1"
    assert d["XU_XS"]["nets"] == ["a", "g", "xu_m", "vss"]


def test_junction_areas_follow_the_nets_not_the_finger_order(tmp_path):
    d = devices(merged(tmp_path))
    # a finger: 0.38p on a and 0.68p on b, whichever way Magic wrote it
    assert float(d["XN1a"]["ad"]) == pytest.approx(0.38e-12)
    assert float(d["XN1a"]["as"]) == pytest.approx(0.68e-12)
    assert d["XN1a"]["pre_layout"] == "0"


def test_floating_nets_and_their_capacitors_are_dropped(tmp_path):
    text = "\n".join(merged(tmp_path))
    assert "net_body" not in text and "Rfloat" not in text
    assert "C0 a vss 1.5e-15" in text and "C1 a b 2e-16" in text
    assert "X5 xu_m vss vss rppd" in text


def test_a_resistor_across_two_kept_nets_stays_without_its_body(tmp_path):
    text = "\n".join(merged(tmp_path))
    assert "X6 a b vss rppd" in text and "net_shunt" not in text


def test_a_missing_finger_group_stops_the_merge(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("\n".join(l for l in (CASES / "extracted.spice").read_text().splitlines()
                             if not l.startswith("X4 ")))
    with pytest.raises(SystemExit, match="groups differ"):
        merged(tmp_path, bad)


X3 = "X3 b g a vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u"


def x3_as(tmp_path, lines):
    """The extraction with finger X3 written as lines."""
    bad = tmp_path / "bad.spice"
    bad.write_text((CASES / "extracted.spice").read_text().replace(X3, lines))
    return bad


def test_a_narrow_group_stops_the_merge(tmp_path):
    with pytest.raises(SystemExit, match="width"):
        merged(tmp_path, x3_as(tmp_path, X3.replace("w=2u", "w=1u")))


def test_fingers_that_do_not_share_out_stop_the_merge(tmp_path):
    split = X3.replace("w=2u", "w=1u l=0.13u\n") + X3.replace("X3", "X9").replace("w=2u", "w=1u")
    with pytest.raises(SystemExit, match="fingers"):
        merged(tmp_path, x3_as(tmp_path, split))
