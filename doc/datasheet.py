# ----------------------------------------------------------------
# datasheet.py: datasheet of addivq from a sign-off run
# ----------------------------------------------------------------
# A missing file or figure line fails the run; only the outputs of benches not built yet
# (no [[bench]] of their name) print as "not measured", with their pending reason.

from __future__ import annotations

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import struct
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas.quadstat import (QuadStatError, normal_yield, parse_record,  # noqa: E402
                           pass_probability)
from meas.lockrun import CENTRES              # noqa: E402
from meas.raw import RawError, read_raw      # noqa: E402
from meas.trim import code_phase, steps      # noqa: E402
from meas.trimres import SAMPLES as TRIMRES_SAMPLES  # noqa: E402
from meas.trimres import W_I as TRIMRES_W_I, W_Q as TRIMRES_W_Q  # noqa: E402

# outputs
MD        = "datasheet.md"
PNG_RANGE = "datasheet_ranges.png"
PNG_MC    = "datasheet_mismatch.png"
PNG_WAVE  = "datasheet_waveforms.png"
LAYOUT    = "doc/layout.png"

# benches
DIVIDER   = "addivq"                       # the top level's subckt
CORE      = "addivq_core"
OUTPUTS   = ["rxi", "rxq", "txi", "txq"]
WINDOW    = 0.3e-9                         # waveform plot: last 0.3 ns
BANDS     = 4
NOT_BUILT = {"model": "model", "ctrl": "RTL", "flow": "flow"}
EXTRACTED = "extracted core, other blocks schematic"
FIG_LINE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MACHINE   = re.compile(r"(?<![\w.])/(?:work|tmp|home|root|opt|usr|mnt)/")
# supply split: op235's figure, its words (meas/divider.py, SPLIT)
SPLIT     = [("i_core_ma", "core: pairs, mixers, tail, tank inductors"),
             ("i_inj_ma", "inj: injection amplifier"),
             ("i_buf_ma", "buf: the four output buffers"),
             ("i_seq_ma", "seq: sequence detector"),
             ("i_bias_ma", "bias: mirrors, start-up, vbm, vcmi"),
             ("i_ctrl_ma", "ctrl: control logic")]
SUPPLY    = "i_supply_ma"
SPLIT_TOL = 1e-3                           # mA: printed figures' rounding
IREF_MA   = 0.1                            # the fixture's reference current


# quadrature sensitivities (doc/quadsens.txt, make quadsens): name, words, runs (a, b), divisor
SENS      = [("S, I tanks", "I tanks' inductance ±0.1 %", ("I+0.1", "I-0.1"), 2, "° per 0.1 %"),
             ("S, Q tanks", "Q tanks' inductance ±0.1 %", ("Q+0.1", "Q-0.1"), 2, "° per 0.1 %"),
             ("ip", "1 fF more on ip", ("cap_ip1f", "base"), 1, "° per fF"),
             ("qp", "1 fF more on qp", ("cap_qp1f", "base"), 1, "° per fF"),
             ("I tank", "1 fF more on ip and on in", ("cap_iboth1f", "base"), 1, "° per fF"),
             ("Q tank", "1 fF more on qp and on qn", ("cap_qboth1f", "base"), 1, "° per fF"),
             ("I pair", "every I-pair device's threshold 1 mV higher", ("grad_I1mV", "base"), 1,
              "° per mV"),
             ("Q pair", "every Q-pair device's threshold 1 mV higher", ("grad_Q1mV", "base"), 1,
              "° per mV"),
             ("pair device", "one pair device (XNI1a, 4 µm) 5 mV higher", ("XNI1a_dvt5", "base"),
              5, "° per mV"),
             ("pair device", "the same 2 nm longer", ("XNI1a_dl2", "base"), 2, "° per nm"),
             ("mixer device", "one mixer device (XPM1a, 4 µm) 5 mV higher", ("XPM1a_dvt5", "base"),
              5, "° per mV"),
             ("mixer device", "the same 2 nm longer", ("XPM1a_dl2", "base"), 2, "° per nm")]
QUADSENS  = "doc/quadsens.txt"
QUAD100   = "doc/quad100.txt"              # make quad100 (meas/quadstat.py)

# the I/Q phase trim (meas/trim.py, meas/trimres.py; design review D21, D22)
TOP       = "ip/addivq.sp"
DESIGN    = ["ip", "layout/core.py", "rtl/addivq_ctrl.sv"]   # the shipped design's files
TRIM_FIGS = ["home_band", "code0_err_deg", "span_pos_deg", "span_neg_deg"]
TRIM_TT   = ["lsb_deg", "max_step_deg", "min_step_deg", "monotone", "superpos_err_deg"]
TRIMRES   = ["untrimmed_mean_deg", "untrimmed_sigma_deg", "resid_mean_deg", "resid_sigma_deg",
             "resid_lo_deg", "resid_hi_deg", "code_diff_max", "starts_ok"]
TRIM_ROWS = ["trim_span_pos", "trim_span_neg", "trim_step", "trim_monotone", "trim_residual_lo",
             "trim_residual_hi", "trim_starts"]
WEIGHTS   = re.compile(r"trim weights \(deg\), bits 0-3: I (.+), Q (.+)")
RES_LINE  = re.compile(r"trimres sample (\d+) start (normal|reversed): code 0 (\S+) deg, "
                       r"code ([+-]\d+) (\S+) deg( \(not in its start or unlocked\))?")
STEP_TOL  = 0.005                          # deg: the log's weights are rounded to 0.001


class DatasheetError(Exception):
    """A file or a figure the datasheet needs is missing or unreadable."""


def fail(msg):
    raise DatasheetError(msg)


# ---- numbers

def num(v, signed=False):
    """A figure as printed: 4 significant digits, a true minus sign."""
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "nan"
    if float(v).is_integer() and abs(v) < 1e6:
        s = f"{int(v):+d}" if signed else f"{int(v)}"
    elif 0.01 <= abs(v) < 1e5:
        s = f"{v:+.4g}" if signed else f"{v:.4g}"
    else:
        s = f"{v:+.3g}" if signed else f"{v:.3g}"
    return s.replace("-", "\u2212")


def limit_text(spec):
    unit = spec.get("unit", "")
    if "=" in unit:
        unit = f"({unit})"
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        s = f"{num(lo, lo < 0)} \u2026 {num(hi, lo < 0)}"
    elif lo is not None:
        s = f"\u2265 {num(lo)}"
    elif hi is not None:
        s = f"\u2264 {num(hi)}"
    else:
        fail(f"row {spec['name']} has neither min nor max")
    return f"{s} {unit}".strip()


def within(spec, v):
    lo, hi = spec.get("min"), spec.get("max")
    return (not math.isnan(v)) and (lo is None or v >= lo) and (hi is None or v <= hi)


# ---- project files: the working tree, or one commit's

class Project:
    def __init__(self, commit=None, date=None, outputs=()):
        self.explicit = commit is not None
        rev = commit or "HEAD"
        self.commit = self.git("rev-parse", "--verify", "--quiet", f"{rev}^{{commit}}").strip()
        self.short = self.git("rev-parse", "--short", self.commit).strip()
        self.dirty = False
        if not self.explicit:
            changed = [ln[3:] for ln in self.git("status", "--porcelain", "--untracked-files=no")
                       .splitlines() if ln.strip()]
            self.dirty = any(p not in outputs for p in changed)
        if date:
            self.date = date
        elif self.dirty:
            self.date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
        else:
            self.date = self.git("log", "-1", "--format=%cs", self.commit).strip()

    @staticmethod
    def git(*args):
        try:
            res = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True)
        except OSError as exc:
            fail(f"git could not run: {exc}")
        if res.returncode:
            fail(f"git {' '.join(args)}: {res.stderr.decode(errors='replace').strip() or 'failed'}")
        return res.stdout.decode()

    def label(self):
        s = f"commit {self.short}, {self.date}"
        return s + " (uncommitted changes)" if self.dirty else s

    def read_bytes(self, path):
        if self.explicit:
            return self.git_bytes(path)
        p = ROOT / path
        if not p.is_file():
            fail(f"{path}: no such file")
        return p.read_bytes()

    def git_bytes(self, path):
        res = subprocess.run(["git", "-C", str(ROOT), "show", f"{self.commit}:{path}"],
                             capture_output=True)
        if res.returncode:
            fail(f"{path}: not in commit {self.short}")
        return res.stdout

    def read(self, path):
        return self.read_bytes(path).decode()


def load_config(project, path):
    """A configuration with its included files: corners, rows, benches, cells."""
    try:
        top = tomllib.loads(project.read(path))
    except tomllib.TOMLDecodeError as exc:
        fail(f"{path}: {exc}")
    inc = top.get("include", [])
    inc = [inc] if isinstance(inc, str) else inc
    parts = []
    for p in inc:
        try:
            parts.append((p, tomllib.loads(project.read(p))))
        except tomllib.TOMLDecodeError as exc:
            fail(f"{p}: {exc}")
    parts.append((path, top))
    cfg = {"path": path, "corners": [], "specs": [], "benches": [], "cells": [],
           "library": {}, "limits": [p for p, _ in parts[:-1]], "notes": {}}
    for p, d in parts:
        cfg["corners"] += d.get("corner", [])
        for s in d.get("spec", []):
            cfg["specs"].append(dict(s, origin=p))
        cfg["benches"] += d.get("bench", [])
        cfg["cells"] += d.get("cell", [])
        cfg["library"].update(d.get("library", {}))
        # corner comments: what each corner stresses
        for m in re.finditer(r'^name\s*=\s*"(\w+)"[ \t]*#[ \t]*(.+)$', project.read(p), re.M):
            cfg["notes"][m.group(1)] = m.group(2).strip()
    if not cfg["corners"]:
        fail(f"{path}: no [[corner]] in it or its includes")
    return cfg


def read_pending(path):
    p = ROOT / path
    if not p.is_file():
        fail(f"{path}: no such file")
    rows = []
    for ln in p.read_text().splitlines():
        if not ln.strip() or ln.lstrip().startswith("#"):
            continue
        key, _, reason = ln.strip().partition(" ")
        if not reason.strip():
            fail(f"{path}: row '{key}' has no reason")
        rows.append((key, reason.strip()))
    return rows


# ---- one sign-off run

class Run:
    def __init__(self, folder, cfg, project, name):
        self.folder, self.cfg, self.project, self.name = Path(folder), cfg, project, name
        rep = self.folder / "report.json"
        if not rep.is_file():
            fail(f"{self.rel(rep)}: no such file (run `signoff run {cfg['path']}` first)")
        try:
            self.report = json.loads(rep.read_text())
        except json.JSONDecodeError as exc:
            fail(f"{self.rel(rep)}: {exc}")
        for k in ("verdict", "checks", "not_run", "inputs"):
            if k not in self.report:
                fail(f"{self.rel(rep)}: no '{k}'")
        self.check_inputs()
        self.values = self.read_values()

    def rel(self, p):
        try:
            return str(Path(p).resolve().relative_to(ROOT))
        except ValueError:
            return f"{self.name}/{Path(p).resolve().relative_to(self.folder.resolve())}"

    def label(self):
        return f"signoff run {self.cfg['path']} of {self.project.label()}"

    def check_inputs(self):
        """The run's recorded inputs against the project files it is said to come from."""
        bad = []
        for path, digest in sorted(self.report["inputs"].items()):
            if path.startswith("build/"):
                continue
            try:
                data = self.project.read_bytes(path)
            except DatasheetError:
                bad.append(f"{path} (absent)")
                continue
            if hashlib.sha256(data).hexdigest() != digest:
                bad.append(path)
        if bad:
            where = f"commit {self.project.short}" if self.project.explicit else "the working tree"
            fail(f"{self.name}: the run's inputs differ from {where}: {', '.join(bad)}; "
                 f"name the commit the run was made of with --commit / --core-commit")

    def spec_ran(self):
        return "spec" not in self.report["not_run"]

    def read_values(self):
        path = self.folder / "spec" / "values.csv"
        if not self.spec_ran():
            return None
        if not path.is_file():
            fail(f"{self.rel(path)}: no such file")
        with open(path, newline="") as fh:
            rows = list(csv.reader(fh))
        if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
            fail(f"{self.rel(path)}: header is not row,where,value,unit,netlist")
        out = {}
        for i, r in enumerate(rows[1:], start=2):
            if len(r) != 5:
                fail(f"{self.rel(path)}, line {i}: {len(r)} fields, not 5")
            try:
                v = float(r[2])
            except ValueError:
                fail(f"{self.rel(path)}, line {i}: value '{r[2]}' is not a number")
            out.setdefault(r[0], []).append({"where": r[1], "value": v, "unit": r[3],
                                             "netlist": r[4]})
        return out

    def item(self, check, name):
        for it in self.report["checks"].get(check, {}).get("items", []):
            if it["name"] == name:
                return it
        return None

    def bench_names(self):
        return {b["name"] for b in self.cfg["benches"]}

    def figures(self, bench, where, required=()):
        """`name = value` lines a bench printed in one run folder."""
        d = self.folder / "spec" / bench / where
        logs = [d / n for n in ("post.log", "command.log") if (d / n).is_file()]
        if not logs:
            fail(f"{self.rel(d)}: no post.log or command.log")
        seen = {}
        for log in logs:
            for ln in log.read_text(errors="replace").splitlines():
                m = FIG_LINE.match(ln)
                if not m:
                    continue
                try:
                    v = float(m.group(2))
                except ValueError:
                    continue
                if m.group(1) in seen and not (seen[m.group(1)] == v or
                                               (math.isnan(v) and math.isnan(seen[m.group(1)]))):
                    fail(f"{self.rel(log)}: {m.group(1)} printed twice with different values")
                seen[m.group(1)] = v
        for n in required:
            if n not in seen:
                fail(f"{self.rel(logs[0])}: no line '{n} = number'")
        return seen


# ---- rows

def parse_where(where, corners):
    m = re.fullmatch(r"(\w+)", where)
    if m and m.group(1) in corners:
        return ("corner", m.group(1), None)
    m = re.fullmatch(r"(\w+) sample (\d+)", where)
    if m and m.group(1) in corners:
        return ("sample", m.group(1), int(m.group(2)))
    m = re.fullmatch(r"(\w+), (\w+) of (\d+) samples", where)
    if m and m.group(1) in corners:
        return ("stat", m.group(1), (m.group(2), int(m.group(3))))
    # a row's `at` key: the corner with its settings
    m = re.fullmatch(r"(\w+) (\w+=\S+(?: \w+=\S+)*)", where)
    if m and m.group(1) in corners:
        return ("at", m.group(1), m.group(2))
    fail(f"values.csv: unreadable 'where' field '{where}'")


def design_note(short, other, ports):
    """Whose design the datasheet describes; other: its design files are not the tree's."""
    if not other:
        return f"This datasheet describes the design of commit {short}."
    before = "" if any(p.startswith("trim_") for p in ports) else ", before the I/Q trim"
    return (f"This datasheet describes the design of commit {short}{before}. Its pins and "
            "figures are not the shipped design's; README.md, section 2 gives those.")


def simulates_divider(run, bench):
    if bench.get("command"):
        cells = bench.get("cell", [])
        return CORE in ([cells] if isinstance(cells, str) else cells)
    deck = run.project.read(bench["deck"])
    return bool(re.search(rf"\b{CORE}\b|ip/{DIVIDER}\.sp", deck))


def source(run, spec):
    bench = spec["figure"].split(".")[0]
    if bench in NOT_BUILT:
        return NOT_BUILT[bench]
    cfgb = [b for b in run.cfg["benches"] if b["name"] == bench]
    if not cfgb:
        return "not built"
    cell = [c for c in run.cfg["cells"] if c["name"] == CORE]
    drawn = bool(cell and ("layout" in cell[0] or "extracted" in cell[0]))
    if drawn and simulates_divider(run, cfgb[0]):
        ext = cell[0].get("extracted")
        if ext and run.spec_ran() and ext not in run.report["inputs"]:
            fail(f"{run.name}: the configuration names {ext} for {CORE}, "
                 "but the run does not list it among its inputs")
        tran = EXTRACTED
    else:
        tran = "schematic"
    # a row that compares the model with the transistors
    return f"model against {tran}" if spec["figure"].startswith("edges.edge_") else tran


def pending_reason(pending, run, name):
    keys = [f"{run.cfg['path'].split('/')[-1].removesuffix('.toml')}:spec:{name}", name]
    for key, reason in pending:
        if key in keys:
            return reason
    hits = [reason for key, reason in pending
            if ":" not in key and re.search(rf"\b{re.escape(name)}\b", reason)]
    return "; ".join(hits) or None


def judge_rows(run, pending):
    """Every row of a configuration: its values per corner, status, source and reason."""
    corners = [c["name"] for c in run.cfg["corners"]]
    rows = []
    for spec in run.cfg["specs"]:
        name = spec["name"]
        vals = (run.values or {}).get(name, [])
        seen = [parse_where(v["where"], corners)[1] for v in vals]
        if "corners" in spec:
            judged = spec["corners"]
        elif "samples" in spec:
            judged = sorted(set(seen), key=corners.index) or ["tt"]
        else:
            judged = corners
        r = {"spec": spec, "judged": judged, "per": {}, "at": {}, "samples": {}, "stat": None,
             "source": source(run, spec), "stretch": bool(spec.get("stretch")),
             "netlist": set()}
        stat_vals = []
        for v in vals:
            kind, corner, extra = parse_where(v["where"], corners)
            r["netlist"].add(v["netlist"])
            if kind == "corner":
                r["per"][corner] = v["value"]
            elif kind == "at":
                r["at"].setdefault(corner, {})[extra] = v["value"]
            elif kind == "sample":
                r["samples"][extra] = v["value"]
            else:
                stat_vals.append(v["value"])
                r["stat"] = (corner, extra[0], extra[1], stat_vals)
        bench = spec["figure"].split(".")[0]
        item = run.item("spec", name)
        missing = []
        if r["stat"]:
            values = r["stat"][3]
        elif "samples" in spec:
            values = list(r["samples"].values())
            missing = [f"sample {k}" for k in range(1, spec["samples"] + 1)
                       if k not in r["samples"]]
        else:
            values = list(r["per"].values()) + [x for a in r["at"].values() for x in a.values()]
            missing = [c for c in judged if c not in r["per"] and c not in r["at"]]
        # status
        if not vals:
            r["status"] = "not measured"
            if not run.spec_ran():
                r["reason"] = (f"this run of {run.cfg['path']} left its rows out "
                               f"(verdict {run.report['verdict']}: "
                               f"{', '.join(run.report['not_run'])} not run)")
            else:
                r["reason"] = pending_reason(pending, run, name)
                if not r["reason"]:
                    fail(f"row {name} has no value in the run and signoff/pending gives no reason")
                if bench not in run.bench_names():
                    r["reason"] = f"the {bench} bench has not run: {r['reason']}"
        elif missing:
            r["status"] = "not measured at " + ", ".join(missing)
            r["reason"] = pending_reason(pending, run, name) or (item or {}).get("text")
        else:
            bad = [v for v in values if not within(spec, v)]
            r["status"] = "missed" if bad else "met"
            if bad:
                where = [c for c, v in r["per"].items() if not within(spec, v)]
                at = [f"{c} {k}" for c, a in r["at"].items() for k, v in a.items()
                      if not within(spec, v)]
                if (where or at) and not r["stat"] and "samples" not in spec:
                    every = len(where) == len(corners) > 1 and not at
                    r["status"] = "missed at " + ("every corner" if every else ", ".join(where + at))
                r["reason"] = pending_reason(pending, run, name)
                if not r["reason"]:
                    fail(f"row {name} is missed and signoff/pending gives no reason")
            else:
                r["reason"] = None
            # signoff's own word, where it judged the row
            if item and not r["stretch"]:
                if (item["status"] == "pass") != (not bad):
                    fail(f"row {name}: signoff says {item['status']}, the run's values say "
                         f"{r['status']}")
        rows.append(r)
    return rows


# ---- sections

def block_diagram():
    return """```
 inp,inn ─► inj ──gp,gn───► ┌───────────── core (ip/addivq_core.sp, drawn) ──────────────┐
 (AC-coupled,  (rppd loads, │ I pair, Q pair: cross-coupled NMOS on one common node cs   │
  2 x 50 ohm)   peaking L)  │ 4 PMOS mixers ip→qp→in→qn→ip, gates gp gn gp gn            │
 band1,band0 ─► ctrl ─t,tb─►│ I bank, Q bank: 3 thermometer units each                   │
 trim_n,trim_r ► ctrl ti,tq►│ I trim, Q trim: 4 binary units on each tank node           │
        seq ──► ctrl        │ a shunt across each tank; fixed MIMs, single-ended         │
                            │ tail on td                                                 │
                            └──┬──────┬──────┬──────┬───────────── cs ──┬────────────────┘
 iref ─► bias ─► all tails     ip     in     qp     qn     each: lumped L (Q = 10) to vdd
                               │             │            cs ─ lumped L ─ td (2f resonator)
                               ├─► buf RX-I, buf TX-I (select tied direct)
                               │             ├─► buf RX-Q, buf TX-Q (select = sel, selb)
                               └──► seq ◄────┘ (samples Q with I, and I with Q) ─► ctrl ─► sel
```"""


def top_ports(text):
    """The port list of the top level's .subckt line and its continuations."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        f = ln.split()
        if f[:2] == [".subckt", DIVIDER]:
            ports = f[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [p for p in ports if "=" not in p]
    fail(f"{TOP}: no .subckt {DIVIDER}")


def pins(cfg, ports):
    vdds = [c["vdd"] for c in cfg["corners"]]
    supply = f"{num(min(vdds))}–{num(max(vdds))} V"
    lo = "LO, any DC; 200 mV differential peak behind 2 × 50 Ω, AC-coupled inside"
    cml = "CML, 50 fF from each output pin to vss"
    cmos = "static CMOS, 0 or vdd"
    trim_n = [f"trim_n{k}" for k in range(4, -1, -1)]
    trim_r = [f"trim_r{k}" for k in range(4, -1, -1)]
    rows = [
        (["vdd"],            "supply", supply,                     "positive supply"),
        (["vss"],            "supply", "0 V",                      "ground"),
        (["inp", "inn"],     "in",     lo,                         "LO input at 2 f_out"),
        (["iref"],           "in",     "100 µA sunk into the pin", "bias reference"),
        (["band1", "band0"], "in",     cmos,                       "band select, 0 … 3 (0 lowest)"),
        (trim_n,             "in",     cmos,
         "I/Q phase trim code applied while the core's Q lags I (the detector's seq = 1): "
         "trim_n4 the sign (0: units on the I tank, 1: on the Q tank), trim_n3 … trim_n0 the "
         "magnitude; all 0 untrimmed (section 6.2)"),
        (trim_r,             "in",     cmos,
         "the trim code applied while the core's Q leads I (seq = 0), coded as trim_n"),
        (["rxi_p", "rxi_n"], "out",    cml, "RX in-phase, f_in / 2"),
        (["rxq_p", "rxq_n"], "out",    cml, "RX quadrature, lags RX-I by 90°"),
        (["txi_p", "txi_n"], "out",    cml, "TX in-phase, f_in / 2"),
        (["txq_p", "txq_n"], "out",    cml, "TX quadrature, lags TX-I by 90°"),
    ]
    listed = [n for names, *_ in rows for n in names]
    if listed != ports:
        fail(f"{TOP}: ports {' '.join(ports)}; the pin table lists {' '.join(listed)}")
    out = ["| pin | direction | level | function |", "|---|---|---|---|"]
    for names, b, c, d in rows:
        a = ", ".join(names) if len(names) < 3 else f"{names[0]} … {names[-1]}"
        out.append(f"| {a} | {b} | {c} | {d} |")
    return "\n".join(out)


def conditions(cfg):
    out = ["| corner | process | vdd | temp | res | cap | hbt | stresses |",
           "|---|---|---|---|---|---|---|---|"]
    for c in cfg["corners"]:
        out.append(f"| {c['name']} | {c['process']} | {num(c['vdd'])} V | {num(c['temp'])} °C | "
                   f"{c.get('res', '—')} | {c.get('cap', '—')} | {c.get('hbt', '—')} | "
                   f"{cfg['notes'].get(c['name'], '—')} |")
    return "\n".join(out)


def model_ranges(run, corners, pending):
    """Per corner, the model's band edges, or None when the model bench has not run."""
    d = run.folder / "spec" / "model"
    if "model" not in run.bench_names() and not d.is_dir():
        return None, (pending_reason(pending, run, "range_width") or
                      fail("the model bench has not run and signoff/pending gives no reason"))
    need = [f"band{b}_{e}_ghz" for b in range(BANDS) for e in ("lo", "hi")]
    need += ["min_width_ghz", "min_overlap_mhz", "union_lo_ghz", "union_hi_ghz"]
    need += [f"{n}_band{b}{u}" for b in range(BANDS) for n, u in MODEL_PARAMS]
    out = {}
    for c in corners:
        f = run.figures("model", c, need)
        bad = [n for n in need if math.isnan(f[n])]
        if bad:
            fail(f"model bench at {c}: nan for {', '.join(bad)}")
        out[c] = f
    return out, None


MODEL_PARAMS = [("f0", "_ghz"), ("q", ""), ("h0", "_ohm"), ("eta", "")]


def save(fig, path):
    import matplotlib.pyplot as plt
    fig.savefig(path, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(fig)


def plot_ranges(path, corners, model, edges, grid, tag):
    import matplotlib.pyplot as plt
    colors = ["#1f77b4", "#2ca02c", "#ff7f0e", "#9467bd"]
    fig, ax = plt.subplots(figsize=(8.0, 4.0), dpi=100)
    n = len(corners)
    for i, c in enumerate(corners):
        y = n - 1 - i
        if model:
            for b in range(BANDS):
                lo, hi = model[c][f"band{b}_lo_ghz"], model[c][f"band{b}_hi_ghz"]
                yb = y + 0.3 - 0.12 * b
                ax.plot([lo, hi], [yb, yb], lw=3.5, color=colors[b], solid_capstyle="butt")
        for f, band in grid[c].items():
            if band < 0:
                ax.plot(f, y - 0.3, "x", color="red", ms=7)
            else:
                ax.plot(f, y - 0.3, "o", color=colors[band], ms=5)
    if "tt" in corners:
        ty = n - 1 - corners.index("tt")
        ax.plot([edges["tran_lo_ghz"], edges["tran_hi_ghz"]], [ty - 0.17, ty - 0.17], lw=2.5,
                color="black", solid_capstyle="butt")
        for x in (edges["tran_lo_ghz"], edges["tran_hi_ghz"]):
            ax.plot([x, x], [ty - 0.45, ty + 0.45], color="black", lw=0.8, ls="--")
    if not model:
        ax.text(0.5, 0.97, "model ranges not measured: the model bench has not run",
                transform=ax.transAxes, ha="center", va="top", fontsize=9,
                bbox=dict(fc="white", ec="0.6"))
    # legend
    handles = [plt.Line2D([], [], color=colors[b], marker="o", lw=3.5 if model else 0,
                          label=f"band {b}") for b in range(BANDS)]
    handles += [plt.Line2D([], [], color="red", marker="x", lw=0, label="no band locks"),
                plt.Line2D([], [], color="black", lw=2.5, label="band 1, transistor edges, tt")]
    fig.legend(handles=handles, loc="lower center", ncol=6, fontsize=7, frameon=False)
    ax.set_yticks(range(n))
    ax.set_yticklabels(list(reversed(corners)))
    ax.set_ylim(-0.6, n - 0.1 + (0.4 if not model else 0))
    ax.set_xlabel("input frequency (GHz); " + ("bars: model ranges; " if model else "") +
                  "dots: band that locks each grid input (lockgrid)", fontsize=8)
    ax.set_title(f"Input locking ranges, {tag}", fontsize=8)
    ax.grid(axis="x", lw=0.3)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    save(fig, path)


def plot_mismatch(path, phase, amp, specs, bench, tag, q100=None):
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.0), dpi=100)
    for ax, x, spec, label in ((axes[0], phase, specs[0], "quadrature phase error (deg)"),
                               (axes[1], amp, specs[1], "I/Q amplitude imbalance (dB)")):
        m, s = x.mean(), x.std(ddof=1)
        both = q100 is not None and ax is axes[0]
        if both:
            lo = min(x.min(), q100.min(), m - 4 * s)
            hi = max(x.max(), q100.max(), m + 4 * s)
            bins = np.linspace(lo, hi, 21)
            ax.hist(q100, bins=bins, density=True, color="#ff7f0e", alpha=0.45,
                    label=f"quad100, {len(q100)}")
            ax.hist(x, bins=bins, density=True, color="#1f77b4", alpha=0.6, ec="white",
                    label=f"sign-off, {len(x)}")
            t = np.linspace(lo, hi, 200)
            for y, color in ((x, "#1f77b4"), (q100, "#ff7f0e")):
                ym, ys = y.mean(), y.std(ddof=1)
                ax.plot(t, np.exp(-0.5 * ((t - ym) / ys) ** 2) / (ys * math.sqrt(2 * math.pi)),
                        color=color, lw=1.2)
            ax.legend(fontsize=6, frameon=False, loc="upper left")
            ax.set_ylabel("density; lines: normal fits", fontsize=8)
        else:
            ax.hist(x, bins=10, color="#1f77b4", ec="white")
            ax.set_ylabel("samples", fontsize=8)
        for v in (spec.get("min"), spec.get("max")):
            if v is not None:
                ax.axvline(v, color="red", ls="--", lw=1)
        for v in (m - 3 * s, m + 3 * s):
            ax.axvline(v, color="black", ls=":", lw=1)
        ax.set_xlabel(label, fontsize=8)
        ax.tick_params(labelsize=7)
    axes[0].set_title("dashed: limit; dotted: the sign-off's mean ± 3σ", fontsize=7)
    fig.suptitle(f"{bench}, {len(phase)} mismatch samples, {tag}" +
                 (f"; quad100, {len(q100)} samples" if q100 is not None else ""), fontsize=8)
    fig.tight_layout()
    save(fig, path)


def plot_waves(path, raw, bench, corner, tag):
    import matplotlib.pyplot as plt
    t = raw.time
    k = t >= t[-1] - WINDOW
    fig, axes = plt.subplots(2, 1, figsize=(8.0, 4.4), dpi=100, sharex=True)
    for ax, pair in zip(axes, ("rx", "tx")):
        for o, color in ((pair + "i", "#1f77b4"), (pair + "q", "#d62728")):
            v = (raw.vec(f"v({o}_p)") - raw.vec(f"v({o}_n)")).real
            ax.plot(t[k] * 1e9, v[k] * 1e3, color=color, lw=1.2, label=f"{o}_p − {o}_n")
        ax.set_ylabel("mV", fontsize=8)
        ax.grid(lw=0.3)
        ax.tick_params(labelsize=7)
        ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    axes[1].set_xlabel("time (ns)", fontsize=8)
    axes[0].set_title(f"{bench} at {corner}, differential outputs, {tag}", fontsize=8)
    fig.tight_layout()
    save(fig, path)


def png_size(path):
    data = Path(path).read_bytes()[:24]
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        fail(f"{path}: not a PNG file")
    return struct.unpack(">II", data[16:24])


def gds_real(b):
    """GDSII 8-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa."""
    sign = -1 if b[0] & 0x80 else 1
    exp = (b[0] & 0x7F) - 64
    mant = int.from_bytes(b[1:8], "big") / 2 ** 56
    return sign * mant * 16 ** exp


def gds_bbox(path):
    """Bounding box in µm of a flat GDS (one structure, boundaries, boxes, paths)."""
    buf = Path(path).read_bytes()
    pos, unit, structs, width, kind = 0, None, 0, 0, None
    xs, ys = [], []
    while pos + 4 <= len(buf):
        n, rt, _ = struct.unpack(">HBB", buf[pos:pos + 4])
        if n < 4:
            break
        body = buf[pos + 4:pos + n]
        if rt == 0x03:                               # UNITS
            unit = gds_real(body[8:16]) * 1e6
        elif rt == 0x05:                             # BGNSTR
            structs += 1
        elif rt in (0x0A, 0x0B):                     # SREF, AREF
            fail(f"{path}: holds references; a flat GDS is needed")
        elif rt in (0x08, 0x09, 0x2D, 0x0C):         # BOUNDARY, PATH, BOX, TEXT
            kind, width = rt, 0
        elif rt == 0x0F:                             # WIDTH
            width = abs(struct.unpack(">i", body[:4])[0])
        elif rt == 0x10 and kind in (0x08, 0x09, 0x2D):
            xy = np.frombuffer(body, dtype=">i4").reshape(-1, 2)
            h = width / 2 if kind == 0x09 else 0
            xs += [xy[:, 0].min() - h, xy[:, 0].max() + h]
            ys += [xy[:, 1].min() - h, xy[:, 1].max() + h]
        elif rt == 0x11:                             # ENDEL
            kind = None
        pos += n
    if unit is None or structs != 1 or not xs:
        fail(f"{path}: no units, not one structure, or no shapes")
    return (min(xs) * unit, min(ys) * unit, max(xs) * unit, max(ys) * unit)


# ---- the document

def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(out)


def row_cells(r, corners):
    spec = r["spec"]
    cells = []
    for c in corners:
        if c not in r["judged"]:
            cells.append("—")
        elif r["stat"] and r["stat"][0] == c:
            _, stat, count, vals = r["stat"]
            word = {"3sigma": "mean ± 3σ"}.get(stat, stat)
            cells.append(f"{word} of {count}: " + " … ".join(num(v, signed=True) for v in vals))
        elif r["samples"] and "samples" in spec and c == r["judged"][0]:
            v = list(r["samples"].values())
            cells.append(f"{len(v)} samples: {num(min(v))} … {num(max(v))}")
        elif c in r["per"] or c in r["at"]:
            cells.append("; ".join(([num(r["per"][c])] if c in r["per"] else []) +
                                   [f"{num(v)} at {k}" for k, v in r["at"].get(c, {}).items()]))
        else:
            cells.append("not measured")
    return cells


def status_text(r):
    s = r["status"]
    if s.startswith("missed"):
        s = f"**{s}**"
    if r["stretch"]:
        s += " (stretch, gates nothing)"
    return s


def rows_table(rows, corners):
    head = ["row", "what", "limit"] + corners + ["status", "source"]
    body = []
    for r in rows:
        spec = r["spec"]
        body.append([spec["name"], spec.get("about", ""), limit_text(spec)] +
                    row_cells(r, corners) + [status_text(r), r["source"]])
    return table(head, body)


def reasons_list(rows):
    out = []
    for r in rows:
        if r["status"] != "met" and r["reason"]:
            out.append(f"- {r['spec']['name']} ({r['status']}): {r['reason']}")
    return "\n".join(out)


def fewer_corners(rows, corners):
    out = []
    for r in rows:
        if r["judged"] != corners:
            spec = r["spec"]
            why = spec.get("reason") or ("signoff runs mismatch samples at the typical corner"
                                         if "samples" in spec else None)
            if not why:
                fail(f"row {spec['name']} is judged at fewer corners and gives no reason")
            out.append(f"- {spec['name']} at {', '.join(r['judged'])}: {why}")
    return "\n".join(out) + "\n"


def group_pending(pending, rows_by_name):
    unmet, notbuilt, other = [], [], []
    for key, reason in pending:
        line = f"- `{key}`: {reason}"
        if ":spec:" in key:
            r = rows_by_name.get(key.split(":")[-1])
            measured = r is not None and not r["status"].startswith("not measured")
            (unmet if measured else notbuilt).append(line)
        elif key in rows_by_name or re.search(r"\bmissed\b", reason):
            unmet.append(line)
        elif re.search(r"\bnot built\b|\bwaits? for\b", reason):
            notbuilt.append(line)
        else:
            other.append(line)
    return unmet, notbuilt, other


def read_quadsens(path):
    """(run line, {name: core_delta_deg}) of the recorded sensitivities."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        fail(f"{QUADSENS}: {exc}")
    run = [ln[len("# run: "):] for ln in lines if ln.startswith("# run: ")]
    if len(run) != 1:
        fail(f"{QUADSENS}: no single '# run:' line")
    delta = {}
    for ln in lines:
        if not ln.strip() or ln.startswith("#"):
            continue
        f = ln.split()
        m = re.fullmatch(r"core_delta_deg=(\S+)", f[1]) if len(f) > 1 else None
        if not m:
            fail(f"{QUADSENS}: unparsed line '{ln[:60]}'")
        try:
            v = float(m.group(1))
        except ValueError:
            fail(f"{QUADSENS}: {f[0]} printed {m.group(1)}")
        if not math.isfinite(v):
            fail(f"{QUADSENS}: {f[0]} printed {m.group(1)}")
        delta[f[0]] = v
    need = {n for _, _, pair, _, _ in SENS for n in pair}
    if need - delta.keys():
        fail(f"{QUADSENS}: no run {sorted(need - delta.keys())}")
    return run[0], delta


def read_quad100(path, name):
    """(run line, {sample: phase_err_deg}, statistics) of the quad100 record."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        fail(f"{name}: {exc.strerror or exc} (make quad100)")
    try:
        return parse_record(text, name)
    except QuadStatError as exc:
        fail(str(exc))


def trim_weights(run, log_dir):
    """The trim bench's bit weights at tt, bits 0-3 of either tank, from its command.log."""
    log = run.folder / "spec" / "trim" / log_dir / "command.log"
    if not log.is_file():
        fail(f"{run.rel(log)}: no such file")
    hits = [m for ln in log.read_text(errors="replace").splitlines()
            if (m := WEIGHTS.fullmatch(ln.strip()))]
    if len(hits) != 1:
        fail(f"{run.rel(log)}: {len(hits)} lines 'trim weights (deg), bits 0-3: I ..., Q ...', "
             "not 1")
    try:
        w = [[float(v) for v in g.split()] for g in hits[0].groups()]
    except ValueError:
        fail(f"{run.rel(log)}: unreadable trim weights '{hits[0].group(0)}'")
    if any(len(x) != 4 for x in w) or not all(math.isfinite(v) for x in w for v in x):
        fail(f"{run.rel(log)}: trim weights are not four finite numbers a tank")
    return w[0], w[1]


def trimres_lines(run):
    """Each sample and start of trimres: (sample, start, code 0 error, code, trimmed, good)."""
    log = run.folder / "spec" / "trimres" / "tt" / "command.log"
    if not log.is_file():
        fail(f"{run.rel(log)}: no such file")
    out = []
    for ln in log.read_text(errors="replace").splitlines():
        m = RES_LINE.fullmatch(ln.strip())
        if not m:
            continue
        try:
            out.append((int(m.group(1)), m.group(2), float(m.group(3)), int(m.group(4)),
                        float(m.group(5)), not m.group(6)))
        except ValueError:
            fail(f"{run.rel(log)}: unreadable line '{ln.strip()[:70]}'")
    want = 2 * len(TRIMRES_SAMPLES)
    if len(out) != want:
        fail(f"{run.rel(log)}: {len(out)} lines 'trimres sample K start S: ...', not {want}")
    return out


def irr_db(theta_deg, g=1.0):
    """Image rejection of a quadrature error theta and an amplitude ratio g."""
    c = math.cos(math.radians(theta_deg))
    den = 1 - 2 * g * c + g * g
    return math.inf if den <= 0 else 10 * math.log10((1 + 2 * g * c + g * g) / den)


def code_text(c):
    return f"{c:+d}".replace("-", "\u2212") if c else "0"


def db_text(v):
    return "∞" if math.isinf(v) else f"{v:.1f} dB"


def pct(v):
    return f"{100 * v:.1f} %" if v >= 0.001 else f"{100 * v:.3f} %"


def bench_source(run, bench):
    return source(run, {"figure": f"{bench}.x"})


class Sheet:
    """What the sections need, read and checked before a line is written."""

    def __init__(self, args):
        self.args = args
        out = Path(args.out)
        self.outdir = out if out.is_absolute() else ROOT / out
        outputs = {f"{args.out.rstrip('/')}/{n}" for n in (MD, PNG_RANGE, PNG_MC, PNG_WAVE)}
        self.tree = Project(None, None, outputs)
        proj = Project(args.commit, args.date, outputs)
        cproj = Project(args.core_commit, args.core_date, outputs)
        d4proj = Project(args.d4_commit, args.d4_date, outputs)
        self.cfg = load_config(proj, args.config)
        self.ccfg = load_config(cproj, args.core_config)
        self.d4cfg = load_config(d4proj, args.d4_config)
        self.pending = read_pending(args.pending)
        base = Path(args.run)
        base = base if base.is_absolute() else Path.cwd() / base
        stem = lambda c: c["path"].split("/")[-1].removesuffix(".toml")   # noqa: E731
        self.run = Run(base / stem(self.cfg), self.cfg, proj, "divider run")
        self.crun = Run(base / stem(self.ccfg), self.ccfg, cproj, "core run")
        self.d4run = Run(base / stem(self.d4cfg), self.d4cfg, d4proj, "variant run")
        self.corners = [c["name"] for c in self.cfg["corners"]]
        self.rows = judge_rows(self.run, self.pending)
        self.crows = judge_rows(self.crun, self.pending)
        self.d4rows = judge_rows(self.d4run, self.pending)
        self.by = {r["spec"]["name"]: r for r in self.rows + self.crows + self.d4rows}
        self.tag = f"{self.cfg['path']} of {proj.short}"
        self.sens_run, self.sens = read_quadsens(ROOT / QUADSENS)
        self.q100_run, self.q100, self.q100_stats = read_quad100(ROOT / args.quad100,
                                                                 args.quad100)
        self.ports = top_ports(proj.read(TOP))
        self.q100_status()
        self.ranges()
        self.mismatch()
        self.nominal()
        self.quad_fit()
        self.trim_read()
        self.layout()

    def q100_status(self):
        """quad_phase judged on quad100's mean +/- 3 sigma too: a pass of the sign-off's draw
        alone is not called met."""
        r, st = self.by.get("quad_phase"), self.q100_stats
        m = re.search(r"of seed (\d+)", self.q100_run)
        if not m:
            fail(f"{self.args.quad100}: its run line names no seed")
        if r is None or r["status"] != "met":
            return
        if within(r["spec"], st["lo_deg"]) and within(r["spec"], st["hi_deg"]):
            return
        n = r["stat"][2] if r["stat"] else r["spec"].get("samples")
        r["status"] = (f"missed: {len(self.q100)} samples of seed {m.group(1)} read "
                       f"{num(st['lo_deg'], True)} … {num(st['hi_deg'], True)}° "
                       f"({self.args.quad100}); the sign-off's {n}-sample draw passes")
        r["reason"] = pending_reason(self.pending, self.run, "quad_target")
        if not r["reason"]:
            fail("quad_phase misses over quad100 and signoff/pending gives no quad_target row")

    def design_note(self):
        """The opening's word on whose design this is."""
        proj = self.run.project
        changed = proj.git("diff", "--name-only", proj.commit, "--", *DESIGN).split()
        return design_note(proj.short, proj.explicit and bool(changed), self.ports)

    def band_moves(self):
        """(input, corner, nearest band, band that held it) where the nearest did not hold it."""
        out = []
        for c in self.corners:
            for f, b in self.grid[c].items():
                near = min(range(BANDS), key=lambda k: abs(CENTRES[k] - f * 1e9))
                if b >= 0 and b != near:
                    out.append((f, c, near, b))
        return out

    def ranges(self):
        run = self.run
        self.model, self.model_reason = model_ranges(run, self.corners, self.pending)
        self.edges = run.figures("edges", "tt", ["tran_lo_ghz", "tran_hi_ghz", "pos_235",
                                                 "model_lo_ghz", "model_hi_ghz"])
        self.grid, self.locked = {}, {}
        for c in self.corners:
            f = run.figures("lockgrid", c, ["locked_points"])
            pts = {int(m.group(1)) + int(m.group(2)) / 10 ** len(m.group(2)): int(v)
                   for n, v in f.items() if (m := re.fullmatch(r"band_(\d+)p(\d+)", n))}
            if not pts:
                fail(f"lockgrid at {c}: no band_NNpN lines")
            self.grid[c] = dict(sorted(pts.items()))
            self.locked[c] = f["locked_points"]
        self.inputs = list(self.grid[self.corners[0]])
        for c in self.corners:
            if list(self.grid[c]) != self.inputs:
                fail(f"lockgrid at {c}: grid inputs differ from those at {self.corners[0]}")

    def mismatch(self):
        qp, ai = self.by.get("quad_phase"), self.by.get("iq_amplitude")
        if not (qp and ai):
            fail("the configuration has no rows quad_phase and iq_amplitude")
        self.qspec, self.aspec = qp["spec"], ai["spec"]
        self.nsamp = self.qspec.get("samples")
        if not self.nsamp:
            fail("row quad_phase has no samples")
        self.mc = qp["judged"][0]
        self.bench, self.fig_p = self.qspec["figure"].split(".")
        self.fig_a = self.aspec["figure"].split(".")[1]
        split = [n for n, _ in SPLIT] + [SUPPLY]
        self.samples = [self.run.figures(self.bench, f"{self.mc}_sample_{k}",
                                         [self.fig_p, self.fig_a, "power_mw", "sequence"] + split)
                        for k in range(1, self.nsamp + 1)]
        for k, smp in enumerate(self.samples, start=1):
            self.check_split(smp, f"{self.bench} at {self.mc}_sample_{k}")
        self.phase = np.array([s[self.fig_p] for s in self.samples])
        self.amp = np.array([s[self.fig_a] for s in self.samples])
        if not (np.all(np.isfinite(self.phase)) and np.all(np.isfinite(self.amp))):
            fail(f"{self.bench}: a mismatch sample printed nan for {self.fig_p} or {self.fig_a}")
        for name, x in (("quad_phase", self.phase), ("iq_amplitude", self.amp)):
            st = self.by[name]["stat"]
            if st:
                m, s = x.mean(), x.std(ddof=1)
                if st[1] != "3sigma" or not np.allclose(st[3], [m - 3 * s, m + 3 * s],
                                                        rtol=1e-9, atol=1e-12):
                    fail(f"row {name}: values.csv's {st[1]} {st[3]} disagree with the samples' "
                         f"mean ± 3σ {m - 3 * s}, {m + 3 * s}")

    def quad_fit(self):
        """Normal fits of the sign-off's samples and quad100's, on quad_phase's limits."""
        lo, hi = self.qspec.get("min"), self.qspec.get("max")
        st = self.q100_stats
        if lo is None or hi is None or lo != -hi:
            fail("row quad_phase has no symmetric limits for a yield")
        if st["limit_deg"] != hi:
            fail(f"{self.args.quad100}: limit {st['limit_deg']} deg, quad_phase's is {hi}")
        self.set_size = int(st["set_size"])
        m, s = float(self.phase.mean()), float(self.phase.std(ddof=1))
        x = np.array(list(self.q100.values()))
        self.fits = [
            (f"the sign-off's {self.nsamp} samples ({self.run.label()})", len(self.phase), m, s,
             normal_yield(m, s, hi),
             pass_probability(m, s, self.set_size, hi, int(st["sets"]), int(st["set_seed"]))),
            (f"quad100's {len(x)} samples ({self.q100_run}; {self.args.quad100})", len(x),
             st["mean_deg"], st["sigma_deg"], st["yield"], st["pass_30"])]

    def trim_read(self):
        """The trim bench at its corners (bit weights at tt) and trimres at tt, or reasons."""
        run = self.run
        self.trim = self.trim_tt = self.res = self.res_lines = None
        self.trim_reason = self.res_reason = None
        if "trim" in run.bench_names():
            span = self.by.get("trim_span_pos")
            self.trim_corners = span["judged"] if span else self.corners
            self.trim = {c: run.figures("trim", c, TRIM_FIGS) for c in self.trim_corners}
            self.trim_tt = run.figures("trim", "tt", TRIM_FIGS + TRIM_TT)
            self.w_i, self.w_q = trim_weights(run, "tt")
            st = steps(self.w_i, self.w_q)
            if not math.isclose(max(st), self.trim_tt["max_step_deg"], abs_tol=STEP_TOL):
                fail(f"trim at tt: the weights' largest step {max(st):.4f} deg against "
                     f"max_step_deg {self.trim_tt['max_step_deg']}")
        else:
            self.trim_reason = (pending_reason(self.pending, run, "trim_span_pos") or
                                fail("the trim bench has not run and signoff/pending gives no "
                                     "reason"))
        if "trimres" in run.bench_names():
            self.res = run.figures("trimres", "tt", TRIMRES)
            self.res_lines = trimres_lines(run)
        else:
            self.res_reason = (pending_reason(self.pending, run, "trim_residual_lo") or
                               fail("the trimres bench has not run and signoff/pending gives no "
                                    "reason"))

    def nominal(self):
        self.nom = self.run.figures(self.bench, self.mc,
                                    ["phase_err_deg", "amp_imb_db", "delta_rx_deg",
                                     "delta_tx_deg", "swing_mv", "power_mw", "drift_deg",
                                     "sequence", "locked"] + [n for n, _ in SPLIT] + [SUPPLY])
        self.check_split(self.nom, f"{self.bench} at {self.mc}")
        p = self.by.get("power")
        if p and self.mc in p["per"] and not math.isclose(p["per"][self.mc], self.nom["power_mw"],
                                                           rel_tol=1e-6):
            fail(f"power: values.csv {p['per'][self.mc]} against {self.bench}'s post.log "
                 f"{self.nom['power_mw']}")
        path = self.run.folder / "spec" / self.bench / self.mc / f"{self.bench}.raw"
        try:
            self.raw = read_raw(path, names=[f"v({o}_{s})" for o in OUTPUTS for s in "pn"])
        except RawError as exc:
            fail(str(exc).replace(str(path), self.run.rel(path)))

    def check_split(self, f, where):
        total = sum(f[n] for n, _ in SPLIT)
        if not (math.isfinite(total) and abs(total - f[SUPPLY]) <= SPLIT_TOL):
            fail(f"{where}: the block groups add up to {total} mA, the supply's current is "
                 f"{f[SUPPLY]} mA")

    def layout(self):
        if not (ROOT / LAYOUT).is_file():
            fail(f"{LAYOUT}: no such file (make plots)")
        self.png = png_size(ROOT / LAYOUT)
        self.area = self.crun.report.get("figures", {}).get(f"{CORE}.area_um2")
        flat = self.crun.folder / "cells" / CORE / "flat.gds"
        self.bbox = gds_bbox(flat) if flat.is_file() else None
        if self.bbox and self.area is not None:
            a = (self.bbox[2] - self.bbox[0]) * (self.bbox[3] - self.bbox[1])
            if not math.isclose(a, self.area, rel_tol=1e-6):
                fail(f"{self.crun.rel(flat)}: bounding box {a:.3f} µm² against the run's "
                     f"area {self.area}")

    # ---- plots

    def plots(self):
        try:
            import matplotlib
            matplotlib.use("Agg")
        except ImportError:
            fail("matplotlib is not installed (make deps)")
        self.outdir.mkdir(parents=True, exist_ok=True)
        plot_ranges(self.outdir / PNG_RANGE, self.corners, self.model, self.edges, self.grid,
                    self.tag)
        plot_mismatch(self.outdir / PNG_MC, self.phase, self.amp, (self.qspec, self.aspec),
                      self.bench, self.tag, np.array(list(self.q100.values())))
        plot_waves(self.outdir / PNG_WAVE, self.raw, self.bench, self.mc, self.tag)
        for p in (PNG_RANGE, PNG_MC, PNG_WAVE):
            size = (self.outdir / p).stat().st_size
            if size > 150_000:
                fail(f"{p}: {size} bytes, too large for a datasheet plot")

    # ---- sections

    def head(self):
        run, crun = self.run, self.crun
        out = ["# addivq — datasheet", "",
               f"Generated by `doc/datasheet.py` (`make datasheet`) from the sign-off runs "
               f"below; not edited by hand. Every figure comes from the runs' files; the reasons "
               f"for what is not met come from `{self.args.pending}` of {self.tree.label()}. "
               f"{self.design_note()}", "",
               f"- Whole divider: {run.label()}; verdict {run.report['verdict']}.",
               f"- Drawn core: {crun.label()}; verdict {crun.report['verdict']}" +
               (f" ({', '.join(crun.report['not_run'])} not run)." if crun.report["not_run"]
                else "."),
               f"- Divide-by-four variant: {self.d4run.label()}; verdict "
               f"{self.d4run.report['verdict']} (section 11)."]
        for rn in (run, crun):
            for k, v in rn.report["checks"].items():
                if v["status"] != "fail":
                    continue
                items = [i for i in v["items"] if i["status"] == "fail"]
                open_ = [i["name"] for i in items if "pending" not in i]
                out.append(f"- {rn.cfg['path']}, check {k}: {len(items)} item(s) failed" +
                           (f"; without a pending row when the run was made: {', '.join(open_)}"
                            if open_ else ", each with a pending row") + ".")
        return out

    def s1(self):
        return ["## 1. Description", "",
                "addivq divides a differential LO of 22–25 GHz by two and delivers four "
                "differential outputs at f_in / 2 in quadrature: I and Q for the receive mixers "
                "(RX) and I and Q for the transmit mixers (TX), Q lagging I by 90°. Four switched "
                "ranges (pins band1, band0) cover the input band, and two codes trim the I/Q "
                "phase (pins trim_n, trim_r; section 6.2). It is a mixer-loop quadrature "
                "injection-locked divider on IHP SG13G2 sg13_lv devices: two NMOS cross-coupled "
                "LC oscillators on one common source node, coupled by a loop of four PMOS mixers "
                "whose gates carry the injection. The core is drawn with its tank shunts and "
                "trim units (layout/core.py; section 9); the other "
                "blocks are schematics with estimated wire loads, and the tank inductors are "
                "lumped models outside the core.", "",
                "The blocks and their connections:", "", block_diagram()]

    def s2(self):
        return ["## 2. Pins", "", "The pins of the top level (ip/addivq.sp), in its port order:",
                "", pins(self.cfg, self.ports)]

    def s3(self):
        cfg = self.cfg
        vdds = [c["vdd"] for c in cfg["corners"]]
        temps = [c["temp"] for c in cfg["corners"]]
        return ["## 3. Operating conditions", "",
                f"Supply {num(min(vdds))} to {num(max(vdds))} V, temperature {num(min(temps))} "
                f"to {num(max(temps))} °C. The corners of {', '.join(cfg['limits'])}, at which "
                "every row holds unless section 5 says otherwise (res, cap, hbt: the kit's "
                "passive corners; — where the corner leaves them typical):", "",
                conditions(cfg)]

    def s4(self):
        out = ["## 4. Input locking ranges", "", "### 4.1 The four ranges (model)", ""]
        if self.model is None:
            out += [f"Not measured: the model bench has not run. signoff/pending: "
                    f"{self.model_reason}. No range, width, overlap or union is stated."]
        else:
            out += ["The four ranges at each corner from the model bench; an overlap is a band's "
                    "upper edge less the next band's lower edge:", ""]
            body = []
            for c in self.corners:
                f = self.model[c]
                body.append([c] + [f"{num(f[f'band{b}_lo_ghz'])}–{num(f[f'band{b}_hi_ghz'])}"
                                   for b in range(BANDS)] +
                            [num((f[f"band{b}_hi_ghz"] - f[f"band{b + 1}_lo_ghz"]) * 1e3)
                             for b in range(BANDS - 1)] +
                            [num(f["min_width_ghz"]), num(f["min_overlap_mhz"]),
                             f"{num(f['union_lo_ghz'])}–{num(f['union_hi_ghz'])}"])
            out += [table(["corner"] + [f"band {b} (GHz)" for b in range(BANDS)] +
                          [f"overlap {b}/{b + 1} (MHz)" for b in range(BANDS - 1)] +
                          ["narrowest (GHz)", "smallest overlap (MHz)", "union (GHz)"], body),
                    "", "Source: model. The model's edges are compared with the transistors "
                    "only at tt, in band 1 (edge_match). They do not set the band.", "",
                    "The model's parameters, each from a block bench at that corner (f0 and the "
                    "amplitude from a free-running run of the loaded core, Q and H0 from an AC run "
                    "of the loaded tank with the pairs off, η the mixers' pumped current over the "
                    "tank current, both at 2·f0; doc/failures.md, 20):", ""]
            body = []
            for c in self.corners:
                f = self.model[c]
                for b in range(BANDS):
                    body.append([c if b == 0 else "", str(b)] +
                                [num(f[f"{n}_band{b}{u}"]) for n, u in MODEL_PARAMS])
            out += [table(["corner", "band", "f0 (GHz)", "Q", "H0 (Ω)", "η"], body)]
        out += ["", f"![input locking ranges]({PNG_RANGE})", "",
                "### 4.2 Band 1 on transistors, typical corner", "",
                "The edges bench bisects the lock edges of band 1, the range that holds 23.5 GHz, "
                f"at tt (source: {bench_source(self.run, 'edges')}):", ""]
        e = self.edges
        body = [["lower edge, transistors", f"{num(e['tran_lo_ghz'])} GHz"],
                ["upper edge, transistors", f"{num(e['tran_hi_ghz'])} GHz"],
                ["width, transistors", f"{num(e['tran_hi_ghz'] - e['tran_lo_ghz'])} GHz"],
                ["where 23.5 GHz falls (0: lower edge, 1: upper)", num(e["pos_235"])]]
        if math.isnan(e["model_lo_ghz"]) or math.isnan(e["model_hi_ghz"]):
            reason = pending_reason(self.pending, self.run, "edge_match")
            if not reason:
                fail("edges prints nan for the model and signoff/pending gives no reason")
            body.append(["model edges", f"not measured (nan): {reason}"])
        else:
            body.append(["model edges", f"{num(e['model_lo_ghz'])} and "
                                        f"{num(e['model_hi_ghz'])} GHz"])
        out += [table(["figure", "value"], body), "",
                "### 4.3 Band chosen at each grid input", "",
                "The lockgrid bench tries the bands nearest in designed centre first at each grid "
                "input; the band that locks first, at each corner (none: no band locks; source: "
                f"{bench_source(self.run, 'lockgrid')}):", ""]
        body = [[c] + [("none" if b < 0 else str(b)) for b in self.grid[c].values()] +
                [num(self.locked[c])] for c in self.corners]
        out.append(table(["corner"] + [f"{f:.1f} GHz" for f in self.inputs] + ["inputs locked"],
                         body))
        moves = self.band_moves()
        text = "Choose the band for the corner of operation from the lockgrid runs."
        if moves:
            f, c, near, b = next((x for x in moves if x[0] == 23.5), moves[0])
            text += (" A band that holds an input at one corner may not hold it at another: "
                     f"band {near} fails to hold {f:.1f} GHz at {c}, where band {b} holds it.")
        return out + ["", text]

    def s5(self):
        cfg, ccfg = self.cfg, self.ccfg
        locked = [r for r in self.rows if r["spec"]["origin"] != cfg["path"] and not r["stretch"]]
        stretch = [r for r in self.rows if r["stretch"]]
        own = [r for r in self.rows if r["spec"]["origin"] == cfg["path"] and not r["stretch"]]
        ccorners = [c["name"] for c in ccfg["corners"]]
        out = ["## 5. Specification", "",
               f"Every row of `{cfg['path']}` (the locked rows of {', '.join(cfg['limits'])}, "
               f"then the project's) and of `{ccfg['path']}`: its limit, its value at each corner, "
               "its status and its source. — marks a corner at which the row is not judged; a "
               "row over mismatch gives the statistic of its samples.", "",
               "### 5.1 Binding rows", "",
               f"The specification's binding rows, from {self.run.label()}:", "",
               rows_table(locked, self.corners), "",
               "### 5.2 Stretch rows", "",
               "The stretch rows, printed and gating nothing, from the same run:", "",
               rows_table(stretch, self.corners), "",
               "### 5.3 The project's rows", "",
               f"The project's own rows of `{cfg['path']}`, from the same run:", "",
               rows_table(own, self.corners), "",
               "### 5.4 The drawn core", "",
               f"The row of `{ccfg['path']}`, from {self.crun.label()}:", "",
               rows_table(self.crows, ccorners), "",
               "### 5.5 Planted faults", "",
               f"The planted faults of `{cfg['path']}` (deliberate test bugs, each aimed at a "
               "row), from the same run:", ""]
        faults = self.run.report["checks"].get("faults")
        if faults is None:
            out.append("- not run" if "faults" in self.run.report["not_run"] else
                       "- the run's report has no faults check")
        else:
            out.append(table(["fault", "status", "signoff's word"],
                             [[i["name"], "caught" if i["status"] == "pass" else "**not caught**",
                               i["text"]] for i in faults["items"]]))
        out += ["", "### 5.6 Notes to the rows", ""]
        words = sorted({w for r in self.rows + self.crows for w in r["netlist"]})
        ext = [c.get("extracted") for c in cfg["cells"] if c["name"] == CORE and c.get("extracted")]
        if words and ext:
            out += [f"Netlists: signoff's spec/values.csv words the netlist of every row "
                    f"\"{', '.join(words)}\" (and spec/table.md \"on the schematic\"), as not "
                    f"every block is drawn. The rows whose source reads \"{EXTRACTED}\" ran on the "
                    f"core's extraction `{ext[0]}` (a [[cell]] of `{cfg['path']}`, among the run's "
                    "inputs), with the other blocks on their schematics.", ""]
        out += ["Rows judged at fewer corners, with the configuration's reason (or signoff's "
                "rule):", "",
                (fewer_corners(self.rows, self.corners) + fewer_corners(
                    self.crows, [c["name"] for c in ccfg["corners"]])).strip() or "- none", "",
                "Rows not met or not measured, with their reason:", "",
                reasons_list(self.rows + self.crows) or "- none"]
        return out

    def s6(self):
        out = ["## 6. Quadrature and I/Q imbalance over mismatch", "",
               f"The {self.nsamp} mismatch samples of {self.bench} at {self.mc} (23.5 GHz in band "
               "1, fixed seeds); each sample's figure is that of the pair, RX or TX, of larger "
               "magnitude, and σ the sample standard deviation (n − 1), as in signoff's 3sigma "
               f"statistic (source: {self.by['quad_phase']['source']}):", ""]
        body = []
        for name, x in (("quad_phase", self.phase), ("iq_amplitude", self.amp)):
            spec = self.by[name]["spec"]
            m, s = x.mean(), x.std(ddof=1)
            body.append([f"{name} ({spec['figure']})", limit_text(spec), num(m, True), num(s),
                         num(m - 3 * s, True), num(m + 3 * s, True), num(x.min(), True),
                         num(x.max(), True), status_text(self.by[name])])
        out.append(table(["figure", "limit", "mean", "σ", "mean − 3σ", "mean + 3σ", "least",
                          "greatest", "status"], body))
        seq = sum(1 for s in self.samples if s["sequence"] == 1)
        lim = self.qspec["max"]
        st = self.q100_stats
        body = [[what, str(n), num(m, True), num(s), num(m - 3 * s, True), num(m + 3 * s, True),
                 pct(y), pct(p)] for what, n, m, s, y, p in self.fits]
        out += ["", f"Q lags I on both pairs in {seq} of {self.nsamp} samples.", "",
                "The sign-off's draw is one of many: beside it, `make quad100` runs the same "
                "bench over 100 samples of another seed (design review D15, D20). For each, the "
                f"normal fit at the samples' mean and σ, its share of parts within ±{num(lim)}° "
                f"(yield), and the share of {int(st['sets']):,} normal sets of {self.set_size} "
                "at that mean and σ whose mean ± 3 sample-σ lies within the limit, the chance "
                f"that a fresh draw of the {self.set_size}-sample row passes (numpy "
                f"default_rng({int(st['set_seed'])}), meas/quadstat.py):", "",
                table(["samples", "n", "mean", "σ", "mean − 3σ", "mean + 3σ",
                       f"yield within ±{num(lim)}°", f"{self.set_size}-sample row passes"], body),
                "", f"![mismatch histograms]({PNG_MC})", ""]
        return out + self.s6_1() + [""] + self.s6_2() + [""] + self.s6_3()

    def s6_1(self):
        body = []
        for what, words, (a, b), div, unit in SENS:
            d = (self.sens[a] - self.sens[b]) / div
            body.append([what, words, f"{num(d, True)} {unit}"])
        return ["### 6.1 Sensitivities the samples do not hold", "",
                "Inductor, wiring and gradient mismatch are not in the kit's samples. Change of "
                "the core's Q − I (core_delta_deg, near −90°) at 23.5 GHz in band 1; the "
                "device steps are those the samples draw, for comparison (source: "
                f"{QUADSENS}, meas/quadsens.py, {self.sens_run}):", "",
                table(["", "step", "change of Q − I"], body)]

    def s6_2(self):
        out = ["### 6.2 I/Q phase trim", "",
               "A mode beyond the specification (design review D21, D22): binary-weighted "
               "capacitance units on both nodes of each tank, four bits on I and four on Q. A "
               "code is a sign and four bits, on the pins trim_n4 … trim_n0 and trim_r4 … "
               "trim_r0: bit 4 the sign (0: the units switch on the I tank, a positive code; "
               "1: on the Q tank, a negative code), bits 3 … 0 the magnitude, 0 … 15. addivq_ctrl "
               "applies trim_n while the detector reports Q lagging I in the core (seq = 1) and "
               "trim_r otherwise, as a sample's error differs between the two starts. Code 0 "
               "(all pins low) leaves every unit off and equal capacitance on I and Q; every "
               "row of section 5 but the trim's runs at code 0.", ""]
        if self.trim is None:
            out += [f"Not measured: the trim bench has not run. signoff/pending: "
                    f"{self.trim_reason}."]
        else:
            src = bench_source(self.run, "trim")
            w_i, w_q = self.w_i, self.w_q
            out += ["The trim bench (meas/trim.py) locks 23.5 GHz in its home band with the start "
                    "forced to Q lagging I in the core and both codes set alike; each figure is "
                    "the change of the quadrature error (phase_err_deg) from code 0. At tt it "
                    "also measures each bit alone on either tank, printed in its command.log "
                    f"(source: {src}):", "",
                    table(["bit", "I tank (positive code)", "Q tank (negative code)"],
                          [[str(k), f"{num(w_i[k], True)}°", f"{num(w_q[k], True)}°"]
                           for k in range(4)]), "",
                    "The phase against code at tt, each code the sum of its bits' weights (the "
                    "core adds small changes linearly: doc/failures.md, 25.3; the end codes, "
                    "measured, differ from the sum by "
                    f"{num(self.trim_tt['superpos_err_deg'])}° at most). The error column adds "
                    f"code 0's error, {num(self.trim_tt['code0_err_deg'], True)}°:", ""]
            body, prev = [], None
            for c in range(-15, 16):
                ph = code_phase(c, w_i, w_q)
                bits = f"{int(c < 0)} {abs(c):04b}"
                body.append([code_text(c), bits, f"{num(ph, True) if c else '0'}°",
                             f"{num(self.trim_tt['code0_err_deg'] + ph, True)}°",
                             "—" if prev is None else f"{num(ph - prev, True)}°"])
                prev = ph
            out += [table(["code", "bit 4, bits 3 … 0", "change from code 0", "error",
                           "step from the code below"], body), ""]
            t = self.trim_tt
            out += [table(["figure at tt", "value", "row"], [
                ["least step, half the two bit-0 weights' difference", f"{num(t['lsb_deg'])}°",
                 "—"],
                ["largest step between adjacent codes", f"{num(t['max_step_deg'])}°",
                 self.row_word("trim_step")],
                ["smallest step", f"{num(t['min_step_deg'])}°", "—"],
                ["monotone (1: every step the same sign)", num(t["monotone"]),
                 self.row_word("trim_monotone")]]), "",
                    "The span at every corner, code ±15 against code 0, in the band that holds "
                    "23.5 GHz there:", ""]
            body = [[c, num(f["home_band"]), f"{num(f['code0_err_deg'], True)}°",
                     f"{num(f['span_pos_deg'], True)}°", f"{num(f['span_neg_deg'], True)}°"]
                    for c, f in self.trim.items()]
            out += [table(["corner", "band", "code 0 error", "code +15", "code −15"], body), "",
                    f"Rows: trim_span_pos {self.row_word('trim_span_pos')}, trim_span_neg "
                    f"{self.row_word('trim_span_neg')}."]
        out += ["", "What is left after the trim: the trimres bench (meas/trimres.py) runs "
                f"samples {TRIMRES_SAMPLES.start}–{TRIMRES_SAMPLES.stop - 1} of the sign-off's "
                "seed at tt in both forced starts, first at code 0, then at the code that the "
                "nominal bit weights give for that error, set as trim_n in the normal start and "
                "as trim_r in the reversed one.", ""]
        if self.res is None:
            out += [f"Not measured: the trimres bench has not run. signoff/pending: "
                    f"{self.res_reason}."]
            return out
        r = self.res
        wd = (max(abs(a - b) for a, b in zip(TRIMRES_W_I + TRIMRES_W_Q, self.w_i + self.w_q))
              if self.trim else None)
        out += [f"Its codes come from the weights written in meas/trimres.py "
                f"(I {', '.join(num(w, True) for w in TRIMRES_W_I)}; Q "
                f"{', '.join(num(w, True) for w in TRIMRES_W_Q)}°)" +
                (f", within {num(wd)}° of this run's." if wd is not None else "."), "",
                f"Source: {bench_source(self.run, 'trimres')}:", "",
                table(["figure, both starts", "value", "row"], [
                    ["untrimmed: mean, σ", f"{num(r['untrimmed_mean_deg'], True)}°, "
                     f"{num(r['untrimmed_sigma_deg'])}°", "—"],
                    ["trimmed: mean, σ", f"{num(r['resid_mean_deg'], True)}°, "
                     f"{num(r['resid_sigma_deg'])}°", "—"],
                    ["trimmed: mean − 3σ", f"{num(r['resid_lo_deg'], True)}°",
                     self.row_word("trim_residual_lo")],
                    ["trimmed: mean + 3σ", f"{num(r['resid_hi_deg'], True)}°",
                     self.row_word("trim_residual_hi")],
                    ["largest difference between a sample's two codes", num(r["code_diff_max"]),
                     "—"],
                    ["every sample locked in its forced start (1: yes)", num(r["starts_ok"]),
                     self.row_word("trim_starts")]]), "",
                "Each sample and start, from the bench's command.log:", "",
                table(["sample", "start", "code 0 error", "code", "trimmed error"],
                      [[str(k), st, f"{num(a, True)}°", code_text(c),
                        f"{num(b, True)}°" + ("" if ok else " (not in its start or unlocked)")]
                       for k, st, a, c, b, ok in self.res_lines])]
        return out

    def row_word(self, name):
        r = self.by.get(name)
        return status_text(r) if r else "no row"

    def s6_3(self):
        lim = self.qspec["max"]
        a = max(abs(v) for v in self.by["iq_amplitude"]["stat"][3]) \
            if self.by["iq_amplitude"]["stat"] else None
        if a is None:
            fail("row iq_amplitude has no mean ± 3σ in the run")
        g = 10 ** (-a / 20)
        m, s = float(self.phase.mean()), float(self.phase.std(ddof=1))
        st = self.q100_stats
        rows = [(f"untrimmed, the sign-off's {self.nsamp} samples, mean ± 3σ",
                 max(abs(m - 3 * s), abs(m + 3 * s))),
                (f"untrimmed, quad100's {len(self.q100)} samples, mean ± 3σ",
                 max(abs(st["lo_deg"]), abs(st["hi_deg"]))),
                (f"untrimmed, nominal ({self.bench} at {self.mc}, no mismatch)",
                 abs(self.nom["phase_err_deg"]))]
        if self.res is not None:
            rows.append(("trimmed, trimres, mean ± 3σ over both starts",
                         max(abs(self.res["resid_lo_deg"]), abs(self.res["resid_hi_deg"]))))
        body = [[what, f"{num(th)}°", db_text(irr_db(th)), db_text(irr_db(th, g))]
                for what, th in rows]
        if self.res is None:
            body.append(["trimmed", "not measured", "—", "—"])
        return ["### 6.3 Image rejection", "",
                "A quadrature mixer pair fed by these outputs rejects its image by", "",
                "IRR = 10·log10((1 + 2g·cos θ + g²) / (1 − 2g·cos θ + g²))", "",
                "with θ the deviation from quadrature (the quadrature error) and g the I/Q "
                f"amplitude ratio: {db_text(irr_db(lim))} at {num(lim)}° and "
                f"{db_text(irr_db(1.0))} at 1° with g = 1. θ is the end of mean ± 3σ of larger "
                "magnitude, as a bound on a part; the last column takes g at iq_amplitude's end "
                f"of larger magnitude over the sign-off's samples ({num(-a, True)} dB, g = "
                f"{g:.4f}), which quad100's record and trimres do not hold:", "",
                table(["quadrature error", "θ", "IRR, g = 1", "IRR, g at iq_amplitude's bound"],
                      body)]

    def s7(self):
        n = self.nom
        return ["## 7. Output waveforms", "",
                f"The four differential outputs over the last {num(WINDOW * 1e9)} ns of "
                f"{self.bench} at {self.mc} (no mismatch), from its raw file, and that run's "
                "figures:", "",
                table(["figure", "value"], [
                    ["locked (1: drift under the lock criterion)", num(n["locked"])],
                    ["phase drift against f_in / 2, last 2 ns", f"{num(n['drift_deg'])} deg"],
                    ["RX-Q against RX-I", f"{num(n['delta_rx_deg'], True)} deg"],
                    ["TX-Q against TX-I", f"{num(n['delta_tx_deg'], True)} deg"],
                    ["quadrature phase error", f"{num(n['phase_err_deg'], True)} deg"],
                    ["I/Q amplitude imbalance", f"{num(n['amp_imb_db'], True)} dB"],
                    ["smallest differential peak swing", f"{num(n['swing_mv'])} mV"],
                    ["sequence (1: Q lags I on both pairs)", num(n["sequence"])]]),
                "", f"![output waveforms]({PNG_WAVE})"]

    def s8(self):
        pw = np.array([s["power_mw"] for s in self.samples])
        n, vdd = self.nom, self.vdd_mc()
        body = []
        for name in ("power", "power_stretch"):
            r = self.by.get(name)
            if r:
                body.append([f"{name} ({r['spec']['figure']})", limit_text(r["spec"]),
                             f"{num(n['power_mw'])} mW", status_text(r)])
        over = [name for name in ("power",) if name in self.by and "max" in self.by[name]["spec"]]
        above = (f"; {int(np.sum(pw > self.by['power']['spec']['max']))} above "
                 f"{num(self.by['power']['spec']['max'])} mW" if over else "")
        body.append([f"over the {self.nsamp} mismatch samples", "—",
                     f"{num(pw.min())} … {num(pw.max())} mW; median {num(np.median(pw))}, "
                     f"σ {num(pw.std(ddof=1))} mW{above}", "—"])
        split = []
        for key, words in SPLIT:
            x = np.array([s[key] for s in self.samples])
            split.append([words, f"{num(n[key])} mA", f"{num(vdd * n[key])} mW",
                          f"{100 * n[key] / (n[SUPPLY] + IREF_MA):.1f} %",
                          f"{num(np.median(x))} mA, σ {num(x.std(ddof=1))} mA"])
        split.append(["reference current (iref pin, from its own source)", f"{num(IREF_MA)} mA",
                      f"{num(vdd * IREF_MA)} mW",
                      f"{100 * IREF_MA / (n[SUPPLY] + IREF_MA):.1f} %", "—"])
        tot = np.array([s[SUPPLY] for s in self.samples])
        split.append(["total: vdd's current and iref", f"{num(n[SUPPLY] + IREF_MA)} mA",
                      f"{num(vdd * (n[SUPPLY] + IREF_MA))} mW", "100 %",
                      f"{num(np.median(tot) + IREF_MA)} mA, σ {num(tot.std(ddof=1))} mA"])
        return ["## 8. Power", "",
                f"Supply power of {self.bench} at {self.mc}: vdd times the mean supply current "
                "over the last 2 ns, plus vdd times the reference current (source: "
                f"{self.by['quad_phase']['source']}):", "",
                table(["figure", "limit", "value", "status"], body), "",
                f"The supply current by block group, from the same run: {self.bench} measures "
                "each group's current in a 0 V source in its supply in ip/addivq.sp, over the "
                "same last 2 ns, and the groups add up to vdd's current (checked here to "
                f"{num(SPLIT_TOL * 1e3)} µA). Power is vdd ({num(vdd)} V) times the current; "
                f"the last column is the median and σ over the {self.nsamp} mismatch samples:",
                "", table(["block group", "current", "power", "share",
                           f"{self.nsamp} samples"], split), "",
                "The core, injection, buffer and detector tails copy one line, vbn, so their "
                "currents move together over mismatch; what sets the spread, and why the "
                "samples' median may sit off the nominal figure, is in doc/failures.md, 24."]

    def vdd_mc(self):
        for c in self.cfg["corners"]:
            if c["name"] == self.mc:
                return c["vdd"]
        fail(f"corner {self.mc} is not in {self.cfg['path']}")

    def s9(self):
        crun = self.crun
        body = []
        if self.bbox:
            b = self.bbox
            body.append(["bounding box", f"{num(b[2] - b[0])} × {num(b[3] - b[1])} µm (the run's "
                                         f"flattened GDS, cells/{CORE}/flat.gds)"])
        else:
            body.append(["bounding box", "not stated: the run holds no flattened GDS"])
        body.append(["area", f"{self.area:,.0f} µm² (signoff's {CORE}.area_um2)"
                     if self.area is not None else "not in the run's report"])
        for chk, word in (("drc", "KLayout DRC, kit deck"), ("lvs", "LVS (Magic, netgen)")):
            c = crun.report["checks"].get(chk)
            if c is None:
                body.append([word, "not run" if chk in crun.report["not_run"]
                             else "not in the run's report"])
                continue
            text = "; ".join(f"{i['name']}: {i['text']}" for i in c["items"])
            notes = "; ".join(c.get("notes", []))
            body.append([word, f"{c['status']} ({text})" + (f"; notes: {notes}" if notes else "")])
        return ["## 9. Layout of the core", "",
                f"The drawn core, `{LAYOUT}` ({self.png[0]} × {self.png[1]} px), drawn by "
                "layout/png.py from the GDS of layout/core.py with `make plots`, not by this "
                "script:", "", "![drawn core](layout.png)", "",
                f"Its size and checks, from {crun.label()}:", "",
                table(["item", "result"], body)]

    def s10(self):
        unmet, notbuilt, other = group_pending(self.pending, self.by)
        return ["## 10. Not met and not built", "",
                f"Every row of `{self.args.pending}`, grouped. Figures measured and missed:", "",
                "\n".join(unmet) or "- none", "",
                "Parts not built, whose rows are not measured:", "",
                "\n".join(notbuilt) or "- none", "",
                "Other open items:", "",
                "\n".join(other) or "- none"]

    def s11(self):
        run = self.d4run
        corners = [c["name"] for c in run.cfg["corners"]]
        where = sorted({c for r in self.d4rows for c in r["judged"]}, key=corners.index)
        body = []
        for r in self.d4rows:
            spec = r["spec"]
            vals = "; ".join(f"{num(r['per'][c])} at {c}" for c in where if c in r["per"])
            body.append([spec["name"], spec.get("about", ""), limit_text(spec),
                         vals or "—", status_text(r)])
        figs = []
        for c in where:
            f = run.figures("d4core", c)
            mechs = sorted({k.split("_")[0] for k in f if k.endswith("_range_ghz")})
            for m in mechs:
                lock = f.get(f"{m}_locked")
                rng = (num(f[f"{m}_range_ghz"]) if lock == 1 else "no lock in quadrature")
                figs.append([c, m, rng, num(f.get(f"{m}_f0_ghz", math.nan)),
                             num(f.get(f"{m}_amp_mv", math.nan)),
                             num(f.get(f"{m}_gate_mv", math.nan)),
                             num(f.get(f"{m}_delta_deg", math.nan), signed=True)])
        return ["## 11. Divide-by-four variant (addivq4)", "",
                "The variant divides the same LO by four, 5.5–6.25 GHz out, on the same pins; "
                "it stops at its core bench (meas/d4core.py: band 1 of ip/addivq4_core.sp with "
                "the bias block, the injection amplifier and four buffers), as neither injection "
                "reaches the floor of about 0.7 GHz of input a band at slow_hot "
                "(doc/failures.md, 21). From " + run.label() + f"; verdict "
                f"{run.report['verdict']}. Its limits are the project's own; the "
                "specification gives the variant no figures.", "",
                table(["row", "what", "limit", "result", "status"], body), "",
                "Each mechanism the run simulated: its range of input in quadrature lock (GHz), "
                "the free-running frequency (GHz), the smaller tank amplitude (mV, "
                "differential peak), the gate swing at the lock (mV) and Q − I at the lock "
                "(degrees):", "",
                table(["corner", "mechanism", "range", "f0", "amplitude", "gate", "Q − I"],
                      figs)]

    def text(self):
        parts = [self.head(), self.s1(), self.s2(), self.s3(), self.s4(), self.s5(), self.s6(),
                 self.s7(), self.s8(), self.s9(), self.s10(), self.s11()]
        text = "\n\n".join("\n".join(p) for p in parts) + "\n"
        m = MACHINE.search(text)
        if m:
            fail(f"the datasheet would name a machine path: '{text[m.start():m.start() + 40]}'")
        return text


def main(argv=None):
    ap = argparse.ArgumentParser(description="datasheet of addivq from a sign-off run")
    ap.add_argument("run", help="signoff's output folder, e.g. build/signoff")
    ap.add_argument("--out",         default="doc")
    ap.add_argument("--config",      default="signoff/addivq.toml")
    ap.add_argument("--core-config", default="signoff/addivq_core.toml")
    ap.add_argument("--pending",     default="signoff/pending")
    ap.add_argument("--quad100",     default=QUAD100, help="make quad100's record")
    ap.add_argument("--commit",      help="commit of the divider's run (default: the tree)")
    ap.add_argument("--date",        help="date of that run (default: the commit's)")
    ap.add_argument("--core-commit", help="commit of the core's run (default: the tree)")
    ap.add_argument("--core-date",   help="date of that run (default: the commit's)")
    ap.add_argument("--d4-config",   default="signoff/addivq4.toml")
    ap.add_argument("--d4-commit",   help="commit of the variant's run (default: the tree)")
    ap.add_argument("--d4-date",     help="date of that run (default: the commit's)")
    args = ap.parse_args(argv)
    try:
        sheet = Sheet(args)
        text = sheet.text()
        sheet.plots()
        (sheet.outdir / MD).write_text(text)
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {MD} and {PNG_RANGE}, {PNG_MC}, {PNG_WAVE} in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
