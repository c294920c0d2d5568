# ----------------------------------------------------------------
# spice.py: ngspice batch runs, failed-run detection, printed figures
# ----------------------------------------------------------------
# Some broken decks exit 0, so the log is read after every run; the raw file is deleted
# first, so a file of an earlier run is never read as this one's.

from __future__ import annotations

import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .raw import Raw, RawError, read_raw


class SimError(Exception):
    """An ngspice run failed (see SpiceRun.reason)."""


# Failed-run log lines, case-insensitive; the kit's own warnings match none.
ERROR_PATTERNS = [
    r"\berror\b",                          # "Error: ...", "Error on line", "ERROR: fatal error"
    r"timestep too small",                 # "doAnalyses: TRAN:  Timestep too small; ..."
    r"simulation\(s\) aborted",            # "run simulation(s) aborted"
    r"doanalyses",
    r"singular matrix",                    # "Warning: singular matrix:  check node a"
    r"no such vector",                     # "Error: no such vector as v(x)."
    r"is not available or has zero length",  # write/let of an unknown vector
    r"is not a valid .* line",             # "'r1 in 0' is not a valid resistor instance line, ignored!"
    r"can't find model|could not find",
    r"unknown subckt",
    r"\bfailed!",                          # " meas tran q find ... failed!"
    r"\bfatal\b",
    r"no simulations run",
]
_ERROR_RE = re.compile("|".join(ERROR_PATTERNS), re.IGNORECASE)


def error_lines(log_text: str) -> list[str]:
    """Log lines matching ERROR_PATTERNS; the echoed title ("Circuit: ...") is skipped."""
    return [ln.strip() for ln in log_text.splitlines()
            if _ERROR_RE.search(ln) and not ln.lstrip().startswith("Circuit:")]


@dataclass
class SpiceRun:
    """Outcome of one ngspice run: status "ok" with its Raw, or "error" with the reason."""

    status: str
    reason: str = ""
    raw: Raw | None = None
    log_path: str = ""
    returncode: int | None = None
    errors: list = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.status == "ok"

    def check(self) -> Raw:
        """The Raw of a good run; raise SimError for a failed one."""
        if not self.ok:
            raise SimError(self.reason)
        return self.raw


def _has_control(deck: Path) -> bool:
    try:
        text = deck.read_text(errors="replace")
    except OSError:
        return False
    return re.search(r"^\s*\.control\b", text, re.IGNORECASE | re.MULTILINE) is not None


def run_ngspice(deck_path, cwd, raw_path, stop=None, names=None, log_path=None,
                deck_writes_raw=None, ngspice="ngspice") -> SpiceRun:
    """`ngspice -b -r raw_path deck_path` in cwd, its raw file read: a SpiceRun.

    A deck with .control writes its own raw file and runs without -r: given -r, ngspice
    deletes that file at exit (deck_writes_raw=None looks for .control). No time-out:
    the benches bound their work by counts of runs.
    """
    cwd = Path(cwd)
    raw_abs = cwd / raw_path
    log_abs = cwd / log_path if log_path else raw_abs.with_suffix(".log")
    raw_abs.unlink(missing_ok=True)
    if deck_writes_raw is None:
        deck_writes_raw = _has_control(cwd / deck_path)
    cmd = [ngspice, "-b"] + ([] if deck_writes_raw else ["-r", str(raw_path)]) + [str(deck_path)]
    # run
    try:
        with open(log_abs, "w") as log:
            proc = subprocess.run(cmd, cwd=cwd, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
    except OSError as exc:
        return SpiceRun("error", f"cannot run {ngspice}: {exc}", log_path=str(log_abs))
    # log, exit code, raw file
    errors = error_lines(log_abs.read_text(errors="replace"))
    run = SpiceRun("error", log_path=str(log_abs), returncode=proc.returncode, errors=errors)
    if proc.returncode != 0:
        run.reason = f"ngspice exit {proc.returncode}"
    if errors:
        run.reason = "; ".join(filter(None, [run.reason, " | ".join(errors[:3])]))
    if run.reason:
        return run
    try:
        run.raw = read_raw(raw_abs, stop=stop, names=names)
    except RawError as exc:
        run.reason = str(exc)
        return run
    run.status = "ok"
    return run


def format_figure(name: str, value) -> str:
    """`name = number`; NaN (or None) prints as nan."""
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return f"{name} = nan"
    if isinstance(value, (bool, int)):
        return f"{name} = {int(value)}"
    return f"{name} = {float(value):.6g}"


def print_figures(figures: dict, file=None) -> None:
    """Print each figure as `name = number`, one a line."""
    for name, value in figures.items():
        print(format_figure(name, value), file=file or sys.stdout)


def nan_figures(names, file=None) -> None:
    """Print `name = nan` for each figure a failed run could not give."""
    for name in names:
        print(format_figure(name, math.nan), file=file or sys.stdout)
