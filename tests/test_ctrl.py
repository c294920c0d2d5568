# ----------------------------------------------------------------
# test_ctrl.py: control logic benches and its generated netlist
# ----------------------------------------------------------------
# The flow is not run here: its timing script runs on ip/addivq_ctrl.sp, the flow's
# committed netlist, read back as Verilog of kit cells, with no parasitics.

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from meas import flow

from helpers import figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
NETLIST = ROOT / "ip" / "addivq_ctrl.sp"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUBCKT = (".subckt addivq_ctrl band1 band0 seq trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 trim_r4 trim_r3 "
          "trim_r2 trim_r1 trim_r0 t2 t1 t0 tb2 tb1 tb0 sel selb ti3 ti2 ti1 ti0 tq3 tq2 tq1 tq0 vdd vss")
INPUTS = 13            # band1 band0 seq trim_n4..0 trim_r4..0
SUPPLIES = {"VDD", "VSS"}


def kit_pins():
    """{cell: [pins in subckt order]} of the kit's standard cells."""
    pins = {}
    for line in KIT_SPICE.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def instances():
    """(name, nets, cell) of each instance line of ip/addivq_ctrl.sp."""
    lines = [ln.split() for ln in NETLIST.read_text().splitlines()]
    return [(w[0], w[1:-1], w[-1]) for w in lines if w and w[0][0] in "Xx"]


def verilog_of_netlist(path):
    """ip/addivq_ctrl.sp as a Verilog netlist of kit cells, supplies left out."""
    pins = kit_pins()
    ports = SUBCKT.split()[2:-2]
    outputs = ports[INPUTS:]
    body = [f"module addivq_ctrl ({', '.join(ports)});",
            f"  input {', '.join(ports[:INPUTS])};", f"  output {', '.join(outputs)};"]
    nets = {n for _, ns, _ in instances() for n in ns} - set(ports) - {"vdd", "vss"}
    body += [f"  wire {n};" for n in sorted(nets)]
    for name, ns, cell in instances():
        conns = [f".{p}({n})" for p, n in zip(pins[cell], ns) if p not in SUPPLIES]
        body.append(f"  {cell} {name} ({', '.join(conns)});")
    path.write_text("\n".join(body + ["endmodule"]) + "\n")
    return path


# ---- ctrl bench

def test_ctrl_bench_passes_on_the_rtl(tmp_path):
    proc = subprocess.run([sys.executable, str(ROOT / "meas" / "ctrl.py")], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    assert figures(proc.stdout) == {"failures": "0", "unknown_outputs": "0"}


def test_ctrl_bench_without_icarus_fails_with_nan(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    proc = subprocess.run([sys.executable, str(ROOT / "meas" / "ctrl.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert figures(proc.stdout) == {"failures": "nan", "unknown_outputs": "nan"}
    assert "iverilog is not installed" in proc.stderr


def test_ctrl_bench_counts_outputs_left_unknown(tmp_path):
    # a copy whose case has no branch for band 3: the power-up into band 3 leaves t unknown
    for d in ("meas", "rtl"):
        subprocess.run(["cp", "-r", str(ROOT / d), str(tmp_path / d)], check=True)
    rtl = tmp_path / "rtl" / "addivq_ctrl.sv"
    text = rtl.read_text()
    assert "      default: t = 3'b000;\n" in text
    rtl.write_text(text.replace("      default: t = 3'b000;\n", ""))
    run = tmp_path / "run"
    run.mkdir()
    proc = subprocess.run([sys.executable, str(tmp_path / "meas" / "ctrl.py")], cwd=tmp_path,
                          env=dict(os.environ, SIGNOFF_DIR=str(run)), capture_output=True, text=True)
    figs = figures(proc.stdout)
    assert proc.returncode == 0, proc.stderr
    assert int(figs["unknown_outputs"]) > 0 and int(figs["failures"]) > 0, figs


# ---- flow bench's timing

def test_budgets_constrain_every_output(tmp_path):
    paths = flow.sta_paths(verilog_of_netlist(tmp_path / "ctrl.v"), ROOT / "flow" / "constraint.sdc")
    figs = flow.slack_figures(paths)
    assert figs["constrained_outputs"] == flow.OUTPUTS
    assert all(math.isfinite(figs[f"slack_{c}_ns"]) for c in ("slow", "fast")), figs


@pytest.mark.parametrize("sdc", ["unbudgeted.sdc", "hold_only.sdc"])
def test_slack_is_nan_when_outputs_are_unconstrained(tmp_path, sdc):
    paths = flow.sta_paths(verilog_of_netlist(tmp_path / "ctrl.v"), CASES / sdc)
    figs = flow.slack_figures(paths)
    assert figs["constrained_outputs"] == 0
    assert math.isnan(figs["slack_slow_ns"]) and math.isnan(figs["slack_fast_ns"]), figs


def route_folder(tmp_path, report, log):
    (tmp_path / flow.REPORTS).mkdir(parents=True)
    (tmp_path / flow.LOGS).mkdir(parents=True)
    (tmp_path / flow.REPORTS / "5_route_drc.rpt").write_text(report)
    (tmp_path / flow.LOGS / "5_2_route.log").write_text(log)
    return tmp_path


VIOLATION = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"


def test_route_violations_are_counted_from_the_report(tmp_path):
    log = "[INFO DRT-0199]   Number of violations = 5.\n[INFO DRT-0199]   Number of violations = 2.\n"
    assert flow.route_violations(route_folder(tmp_path, 2 * VIOLATION, log)) == 2


@pytest.mark.parametrize("log", ["no count here\n", "[INFO DRT-0199]   Number of violations = 0.\n"])
def test_route_report_unread_or_disagreeing_is_an_error(tmp_path, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(route_folder(tmp_path, VIOLATION, log))


# ---- generated netlist

def test_netlist_says_it_is_generated_and_keeps_the_ports():
    lines = NETLIST.read_text().splitlines()
    assert lines[0].startswith("* generated by flow/run.sh") and "not edited by hand" in lines[0]
    assert SUBCKT in lines


def test_netlist_has_kit_logic_cells_only():
    pins = kit_pins()
    cells = instances()
    assert cells
    for name, nets, cell in cells:
        assert cell in pins, name
        assert len(nets) == len(pins[cell]) and nets[-2:] == ["vdd", "vss"], name
        assert not any(k in cell for k in ("fill", "decap", "antenna")), name
