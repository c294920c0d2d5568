# ----------------------------------------------------------------
# flow.py: routed control logic, slack and routing figures
# ----------------------------------------------------------------

import math
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.spice import nan_figures, print_figures

ROOT = Path(__file__).resolve().parent.parent
RESULTS = "results/ihp-sg13g2/addivq_ctrl/base"
REPORTS = "reports/ihp-sg13g2/addivq_ctrl/base"
LOGS = "logs/ihp-sg13g2/addivq_ctrl/base"
SDC = ROOT / "flow" / "constraint.sdc"
# The kit's Liberty corners nearest the specification's (1.14 V 85 C, 1.26 V -40 C),
# each a little beyond it.
LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
        "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
OUTPUTS = 16           # t2 t1 t0 tb2 tb1 tb0 sel selb ti3..ti0 tq3..tq0
FIGURES = ["slack_slow_ns", "slack_fast_ns", "route_violations", "constrained_outputs"]
FLOW_TIMEOUT = 900     # s: the flow takes about a minute on 2 cores
STA_TIMEOUT = 120      # s


class FlowError(Exception):
    """The flow or a report failed, or a line could not be read."""


def lib(corner):
    return Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib" / LIBS[corner]


def sta_paths(netlist, sdc, spef=None):
    """{(corner, port, max|min): slack or None} from flow/timing.tcl in OpenSTA."""
    env = dict(os.environ, CTRL_NETLIST=str(netlist), CTRL_SDC=str(sdc), CTRL_SPEF=str(spef or ""),
               CTRL_SLOW_LIB=str(lib("slow")), CTRL_FAST_LIB=str(lib("fast")))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")],
                              env=env, capture_output=True, text=True, timeout=STA_TIMEOUT)
    except FileNotFoundError:
        raise FlowError("sta (OpenSTA) is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"sta ran past {STA_TIMEOUT} s") from None
    text = done.stdout
    # A warning (a SPEF net not found, a cell not read) leaves the figures in doubt.
    doubt = re.findall(r"^(?:Error|Warning).*", text + done.stderr, re.M)
    if done.returncode or "timing complete" not in text.splitlines() or doubt:
        raise FlowError(f"sta exited {done.returncode}: {(doubt or [done.stderr.strip()[-400:]])[0]}")
    paths = {}
    for line in text.splitlines():
        if line.startswith("path "):
            m = re.fullmatch(r"path (slow|fast) (\w+) (max|min) (\S+)", line)
            if not m:
                raise FlowError(f"unread line of timing.tcl: {line!r}")
            value = None if m[4] == "none" else float(m[4])
            paths[(m[1], m[2], m[3])] = value
    return paths


def slack_figures(paths):
    """Worst of setup and hold at each corner; nan for both when fewer outputs than OUTPUTS
    have a max and a min constraint at both corners."""
    constrained = {}
    for corner in LIBS:
        ports = {port for c, port, _ in paths if c == corner}
        constrained[corner] = sum(paths.get((corner, p, "max")) is not None and
                                  paths.get((corner, p, "min")) is not None for p in ports)
    count = min(constrained.values())
    figures = {"constrained_outputs": count}
    for corner in LIBS:
        slacks = [s for (c, _, _), s in paths.items() if c == corner and s is not None]
        figures[f"slack_{corner}_ns"] = min(slacks) if count >= OUTPUTS else math.nan
    return figures


def route_violations(out):
    """Violations in detailed routing's report, checked against its log's last count."""
    report = out / REPORTS / "5_route_drc.rpt"
    log = out / LOGS / "5_2_route.log"
    if not report.is_file() or not log.is_file():
        raise FlowError(f"detailed routing left no {report.name} or {log.name}")
    listed = len(re.findall(r"violation type:", report.read_text()))
    counts = re.findall(r"Number of violations = (\d+)\.", log.read_text())
    if not counts:
        raise FlowError(f"{log.name} gives no number of violations")
    if int(counts[-1]) != listed:
        raise FlowError(f"{report.name} lists {listed} violations, {log.name} counts {counts[-1]}")
    return listed


def out_folder():
    """The run's own folder under signoff, else make flow's (whose netlist [[rebuilt]] reads).
    Checks run side by side, so a signoff run must not rewrite build/flow while
    [[rebuilt]] reads it."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return ROOT / "build" / "flow"


def run_flow(out):
    """flow/run.sh into out; on a time-out its whole process group (make, openroad) is ended."""
    proc = subprocess.Popen([str(ROOT / "flow" / "run.sh"), str(out)], cwd=ROOT, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, start_new_session=True)
    try:
        _, err = proc.communicate(timeout=FLOW_TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        proc.communicate()
        raise FlowError(f"the flow ran past {FLOW_TIMEOUT} s") from None
    if proc.returncode:
        raise FlowError(f"flow/run.sh exited {proc.returncode}: {err.strip()[-600:]}")


def main():
    start = time.monotonic()
    out = out_folder()
    try:
        run_flow(out)
        results = out / RESULTS
        figures = slack_figures(sta_paths(results / "6_final.v", SDC, results / "6_final.spef"))
        figures["route_violations"] = route_violations(out)
    except FlowError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        nan_figures(FIGURES)
        return 1
    print(f"flow: {time.monotonic() - start:.0f} s, outputs in {out}", file=sys.stderr)
    if figures["constrained_outputs"] < OUTPUTS:
        print(f"flow: {figures['constrained_outputs']} of {OUTPUTS} outputs have a max and a min delay "
              "at both corners, so neither slack is judged", file=sys.stderr)
    print_figures({name: figures[name] for name in FIGURES})
    return 0


if __name__ == "__main__":
    sys.exit(main())
