# ----------------------------------------------------------------
# ctrl.py: Icarus bench of the control logic
# ----------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.spice import nan_figures, print_figures

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/addivq_ctrl.sv", "rtl/addivq_ctrl_tb.sv"]
FIGURES = ["failures", "unknown_outputs"]
DONE = "bench complete"
TIMEOUT = 120          # s: the bench itself runs in well under a second


class BenchError(Exception):
    """Icarus failed, or its output lacks a figure."""


def run(argv, cwd):
    try:
        done = subprocess.run(argv, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as exc:
        raise BenchError(f"{argv[0]} is not installed: {exc}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{argv[0]} ran past {TIMEOUT} s") from None
    if done.returncode:
        raise BenchError(f"{argv[0]} exited {done.returncode}: {done.stderr.strip() or done.stdout.strip()}")
    return done.stdout


def parse(text):
    """The bench's figures; every one, and the closing line, must be there."""
    if DONE not in text.splitlines():
        raise BenchError(f"the bench did not print '{DONE}'")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name}: {len(found)} lines where one is expected")
        figures[name] = int(found[0])
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "ctrl_tb.vvp"
    vvp.unlink(missing_ok=True)
    try:
        run(["iverilog", "-g2012", "-o", str(vvp), *(str(ROOT / s) for s in SOURCES)], folder)
        text = run(["vvp", "-n", str(vvp)], folder)
        (folder / "ctrl_tb.log").write_text(text)
        figures = parse(text)
    except BenchError as exc:
        print(f"ctrl: {exc}", file=sys.stderr)
        nan_figures(FIGURES)
        return 1
    for line in text.splitlines():
        if line.startswith("mismatch"):
            print(line, file=sys.stderr)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
