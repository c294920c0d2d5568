# ----------------------------------------------------------------
# quadstat.py: quadrature over many mismatch samples, recorded
# ----------------------------------------------------------------
# Reads a `signoff sim ... --samples N` run of op235; writes nothing unless every sample
# printed a finite figure and their mean +/- 3 sigma is signoff's own (spec/values.csv).

from __future__ import annotations

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# the 30-sample row and its pass tally (design review D20)
LIMIT   = 4.0           # deg, quad_phase's +/- limit
SET     = 30            # quad_phase's samples
SETS    = 200_000
SET_RNG = 20            # numpy default_rng seed of the tally
CHUNK   = 20_000        # sets drawn at a time
STATS   = ["mean_deg", "sigma_deg", "lo_deg", "hi_deg", "yield", "pass_30", "limit_deg",
           "set_size", "sets", "set_seed"]
FIG     = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class QuadStatError(Exception):
    """A sample, a figure or the record is missing or unreadable."""


def fail(msg):
    raise QuadStatError(msg)


# ---- statistics

def normal_yield(mean, sigma, limit=LIMIT):
    """Share of a normal population within -limit ... +limit."""
    z = sigma * math.sqrt(2)
    return 0.5 * (math.erf((limit - mean) / z) - math.erf((-limit - mean) / z))


def pass_probability(mean, sigma, n=SET, limit=LIMIT, sets=SETS, seed=SET_RNG):
    """Share of normal sets of n whose mean +/- 3 sample-sigma lies within +/- limit."""
    rng = np.random.default_rng(seed)
    ok, left = 0, sets
    while left:
        k = min(CHUNK, left)
        x = rng.normal(mean, sigma, (k, n))
        m, s = x.mean(axis=1), x.std(axis=1, ddof=1)
        ok += int(np.count_nonzero((m - 3 * s >= -limit) & (m + 3 * s <= limit)))
        left -= k
    return ok / sets


def summary(x):
    """Normal fit of the samples, its yield and the 30-sample row's pass probability."""
    x = np.asarray(x, dtype=float)
    m, s = float(x.mean()), float(x.std(ddof=1))
    return {"mean_deg": m, "sigma_deg": s, "lo_deg": m - 3 * s, "hi_deg": m + 3 * s,
            "yield": normal_yield(m, s), "pass_30": pass_probability(m, s),
            "limit_deg": LIMIT, "set_size": SET, "sets": SETS, "set_seed": SET_RNG}


# ---- signoff's run folder

def stat_values(folder, row, corner):
    """(N, [mean - 3 sigma, mean + 3 sigma]) of a 3sigma row in spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        fail(f"{path}: no such file")
    with open(path, newline="") as fh:
        rows = list(csv.reader(fh))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        fail(f"{path}: header is not row,where,value,unit,netlist")
    count, vals = None, []
    for r in rows[1:]:
        if len(r) != 5 or r[0] != row:
            continue
        m = re.fullmatch(rf"{corner}, 3sigma of (\d+) samples", r[1])
        if not m:
            continue
        try:
            vals.append(float(r[2]))
        except ValueError:
            fail(f"{path}: {row} value '{r[2]}' is not a number")
        count = int(m.group(1))
    if len(vals) != 2:
        fail(f"{path}: no two '{corner}, 3sigma of N samples' values of {row}")
    return count, sorted(vals)


def read_samples(folder, bench="op235", corner="tt", figure="phase_err_deg", row="quad_phase"):
    """{sample number: figure} of every sample, checked against spec/values.csv."""
    count, (lo, hi) = stat_values(folder, row, corner)
    d = Path(folder) / "spec" / bench
    dirs = {int(m.group(1)): p for p in (d.iterdir() if d.is_dir() else [])
            if (m := re.fullmatch(rf"{corner}_sample_(\d+)", p.name))}
    if len(dirs) != count:
        fail(f"{d}: {len(dirs)} sample folders, values.csv states {count} samples")
    out = {}
    for k in sorted(dirs):
        log = dirs[k] / "post.log"
        if not log.is_file():
            fail(f"{log}: no such file")
        seen = [m.group(2) for ln in log.read_text(errors="replace").splitlines()
                if (m := FIG.match(ln)) and m.group(1) == figure]
        if len(seen) != 1:
            fail(f"{log}: {len(seen)} lines '{figure} = number', not 1")
        try:
            v = float(seen[0])
        except ValueError:
            fail(f"{log}: {figure} = {seen[0]} is not a number")
        if not math.isfinite(v):
            fail(f"{log}: {figure} = {seen[0]}")
        out[k] = v
    x = np.array(list(out.values()))
    m, s = x.mean(), x.std(ddof=1)
    if not np.allclose([m - 3 * s, m + 3 * s], [lo, hi], rtol=1e-6, atol=1e-9):
        fail(f"{row}: values.csv's mean +/- 3 sigma {lo}, {hi} disagree with the samples' "
             f"{m - 3 * s}, {m + 3 * s}")
    return out


# ---- the record

def git(*args):
    res = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)
    return res.stdout.strip() if res.returncode == 0 else ""


def record_text(name, samples, stats, run, figure="phase_err_deg"):
    head = ["# " + "-" * 64, f"# {name}: quadrature over {len(samples)} mismatch samples",
            "# " + "-" * 64,
            "# Generated by meas/quadstat.py (make quad100); do not edit.",
            f"# run: {run}",
            f"# Each sample line: its number, then {figure}; then their mean and sigma (n - 1),",
            f"# mean +/- 3 sigma, the normal fit's share within +/- {stats['limit_deg']:g} deg "
            "(yield) and the share",
            f"# of {stats['sets']} normal sets of {stats['set_size']} at that mean and sigma "
            f"(numpy default_rng({stats['set_seed']})) whose",
            "# mean +/- 3 sample-sigma lies within the limit (pass_30; design review D20)."]
    body = [f"sample {k} {v:.9g}" for k, v in samples.items()]
    body += [f"{k} {stats[k]:.9g}" for k in STATS]
    return "\n".join(head + body) + "\n"


def run_label(bench, corner, n, seed):
    rev = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    day = datetime.date.today().isoformat()
    return (f"{bench} at {corner}, {n} samples of seed {seed}, commit {rev}"
            f"{' with local changes' if dirty else ''}, {day}")


def parse_record(text, where="record"):
    """(run line, {sample: value}, stats) of a record, its statistics checked."""
    lines = text.splitlines()
    run = [ln[len("# run: "):] for ln in lines if ln.startswith("# run: ")]
    if len(run) != 1:
        fail(f"{where}: no single '# run:' line")
    samples, stats = {}, {}
    for ln in lines:
        if not ln.strip() or ln.startswith("#"):
            continue
        f = ln.split()
        try:
            if f[0] == "sample" and len(f) == 3:
                samples[int(f[1])] = float(f[2])
            elif f[0] in STATS and len(f) == 2:
                stats[f[0]] = float(f[1])
            else:
                fail(f"{where}: unparsed line '{ln[:60]}'")
        except ValueError:
            fail(f"{where}: unparsed line '{ln[:60]}'")
    if len(samples) < 3:
        fail(f"{where}: {len(samples)} samples")
    if set(STATS) - stats.keys():
        fail(f"{where}: no line {sorted(set(STATS) - stats.keys())}")
    x = np.array(list(samples.values()))
    if not (np.all(np.isfinite(x)) and all(map(math.isfinite, stats.values()))):
        fail(f"{where}: a figure is not finite")
    m, s = x.mean(), x.std(ddof=1)
    want = {"mean_deg": m, "sigma_deg": s, "lo_deg": m - 3 * s, "hi_deg": m + 3 * s,
            "yield": normal_yield(m, s, stats["limit_deg"])}
    bad = [k for k, v in want.items() if not math.isclose(stats[k], v, rel_tol=1e-6,
                                                           abs_tol=1e-8)]
    if bad:
        fail(f"{where}: {', '.join(bad)} disagree with the samples")
    if not 0 <= stats["pass_30"] <= 1:
        fail(f"{where}: pass_30 {stats['pass_30']} is not a share")
    return run[0], samples, stats


def main(argv=None):
    ap = argparse.ArgumentParser(description="quadrature over many mismatch samples")
    ap.add_argument("run", help="signoff sim's --out folder, e.g. build/quad100")
    ap.add_argument("--bench", default="op235")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--samples", type=int, help="the count the run must hold")
    ap.add_argument("--seed", required=True, help="the run's --seed, for the record's run line")
    ap.add_argument("--record", help="write the record here (default: print it)")
    args = ap.parse_args(argv)
    try:
        samples = read_samples(args.run, args.bench, args.corner)
        if args.samples is not None and len(samples) != args.samples:
            fail(f"{args.run}: {len(samples)} samples, not {args.samples}")
        stats = summary(list(samples.values()))
        name = Path(args.record).name if args.record else "quadstat"
        text = record_text(name, samples, stats,
                           run_label(args.bench, args.corner, len(samples), args.seed))
        parse_record(text)
    except QuadStatError as exc:
        print(f"quadstat: {exc}", file=sys.stderr)
        return 1
    if args.record:
        Path(args.record).write_text(text)
    else:
        sys.stdout.write(text)
    print(f"quadstat: {len(samples)} samples, mean {stats['mean_deg']:+.3f} deg, sigma "
          f"{stats['sigma_deg']:.3f} deg, yield {100 * stats['yield']:.1f} %, 30-sample row "
          f"passes in {100 * stats['pass_30']:.1f} %", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
