# ----------------------------------------------------------------
# model.py: block benches, then the phase-domain model's ranges
# ----------------------------------------------------------------
# Every figure of the model comes from block benches on the netlists the sign-off
# simulates; nothing is fitted to lock edges (design review D4). A failed run, an
# unparsed result or eta >= 1 prints nan for every figure and exits non-zero (D8).

from __future__ import annotations

import math
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.lockrun import CENTRES, EDGE_STOP, ROOT, env
from meas.lockrun import CAP
from meas.raw import RawError
from meas.spice import SimError, nan_figures, print_figures, run_ngspice

BANDS = range(4)
JOBS = min(3, CAP)         # ngspice runs at a time (one thread each)
VA = ROOT / "model" / "addivq_pd.va"
FIXTURE = ROOT / "benches" / "addivq_pd.inc"
TANKS = ("ip", "in", "qp", "qn")

# free-running core, LO at zero amplitude
FREE_STOP = 4.5e-9         # s: from the operating point and a kick; f0 within 0.3 MHz of 5 ns
FREE_WINDOW = 1e-9         # s: f0 and the waveforms over the last ns
HARMONICS = 4              # of each tank node's waveform, replayed in the mixer bench
START_FLOOR = 0.1          # V differential: a core that has not started
QUAD_TOL = 10              # deg: Q - I further from +-90 deg is no quadrature
KICK = "pwl(0 0 100p 0 101p 1m 121p 1m 122p 0)"   # as the fixture's: 20 ps of 1 mA into ip

# loaded tank, pairs off
TANK_AC = (8e9, 16e9, 1601)                         # Hz: 5 MHz steps over every band

# injection path
AINJ = 0.1                 # V EMF a side: the fixture's 200 mV differential peak
INJ_AC = (14e9, 34e9, 201)                          # Hz: every input a bisection may try

# mixers' pumped current
FORCED_STOP = 1e-9         # s: I_inj within 0.1 % of a 1-2.5 ns window (tt, slow_hot)
FORCED_FROM = 0.5e-9       # s
# Four phases: the current holds a part at twice the LO phase (fit residual 2-5 % of I_inj);
# solved from three of the same runs, I_inj moved 2-9 % (tt).
PHASES = (0, 90, 180, 270) # deg of the LO against the replayed waveforms

# Verilog-A model runs
MODEL_STEP = 5e-12         # s: about 100 points a beat at the first bracket
LOCK_WINDOW = 2e-9         # s: the transistors' criterion (meas/divider.py)
LOCK_DEG = 5.0
RESOLUTION = 5e6           # Hz: bisection on the input frequency
GROW = 4                   # bracket doublings before an error

_SLOTS = threading.Semaphore(JOBS)


def band_figures(b):
    return [f"band{b}_lo_ghz", f"band{b}_hi_ghz", f"f0_band{b}_ghz", f"q_band{b}",
            f"h0_band{b}_ohm", f"eta_band{b}", f"fres_band{b}_ghz", f"vosc_band{b}_mv",
            f"iinj_band{b}_ua", f"gate_band{b}_mv", f"gate_ac_band{b}_mv"]


FIGURES = (["min_width_ghz", "min_overlap_mhz", "union_lo_ghz", "union_hi_ghz"]
           + [n for b in BANDS for n in band_figures(b)] + ["model_runs"])


# ---- decks and runs

def _deck(e, title, band, body, params=""):
    b1, b0 = band >> 1, band & 1
    return "\n".join([
        f"addivq model: {title}",
        f".include {e['header']}",
        f".include {e['netlist']}",
        f".include {ROOT / 'ip' / 'addivq.sp'}",
        f".param b1={b1} b0={b0} {params}",
        f".include {FIXTURE}",
        body, ".end", ""])


def _run(e, tag, text, stop=None):
    """One deck in its own folder under $SIGNOFF_DIR/model; its Raw, SimError on failure."""
    folder = e["dir"] / "model" / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with _SLOTS:
        run = run_ngspice("run.sp", folder, "run.raw", stop=stop)
    try:
        return run.check()
    except SimError as exc:
        raise SimError(f"{tag}: {exc}") from None


def _control(analysis, vectors):
    return "\n".join([analysis, ".control", "run", f"write run.raw {vectors}", ".endc"])


# ---- signal helpers

def harmonics(t, x, f, t1, periods, count):
    """Complex c_k, x = Re(sum c_k exp(j k 2 pi f t)), k = 0..count, over whole periods to t1."""
    n = 64 * max(count, 1)
    grid = t1 - periods / f + np.arange(periods * n) / (n * f)
    xg = np.interp(grid, t, x)
    rot = np.exp(-2j * np.pi * f * np.outer(np.arange(count + 1), grid))
    c = 2 * (rot @ xg) / xg.size
    c[0] /= 2
    return c


def rising_frequency(t, x, t0):
    """Frequency from the rising zero crossings of x after t0; ValueError under three."""
    w = t >= t0
    tt, xx = t[w], x[w]
    k = np.nonzero((xx[:-1] < 0) & (xx[1:] >= 0))[0]
    if k.size < 3:
        raise ValueError(f"{k.size} rising zero crossings after {t0:.3g} s")
    tc = tt[k] - xx[k] * (tt[k + 1] - tt[k]) / (xx[k + 1] - xx[k])
    return (tc.size - 1) / (tc[-1] - tc[0])


def peak_and_band(f, mag):
    """(f_peak, peak, f_low, f_high) of a resonance: parabolic peak, 3-dB points interpolated."""
    k = int(np.argmax(mag))
    if k in (0, mag.size - 1):
        raise ValueError("resonance peak at the end of the sweep")
    y0, y1, y2 = mag[k - 1:k + 2]
    d = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    fp = f[k] + d * (f[1] - f[0])
    peak = y1 - 0.25 * (y0 - y2) * d
    level = peak / math.sqrt(2)
    lo = np.nonzero(mag[:k] < level)[0]
    hi = np.nonzero(mag[k:] < level)[0]
    if lo.size == 0 or hi.size == 0:
        raise ValueError("3-dB points outside the sweep")
    i, j = lo[-1], k + hi[0]
    f_lo = np.interp(level, [mag[i], mag[i + 1]], [f[i], f[i + 1]])
    f_hi = np.interp(level, [mag[j], mag[j - 1]], [f[j], f[j - 1]])
    return fp, peak, f_lo, f_hi


# ---- block benches

def free_running(e, band):
    """(a) LO at zero amplitude: f0, V_osc (fundamental of ip - in) and each node's harmonics."""
    vec = " ".join(f"v(xdut.{n})" for n in TANKS)
    body = "\n".join([f"ikip 0 xdut.ip {KICK}", f".save {vec}",
                      _control(f".tran 1p {FREE_STOP:.4e} 0 1p", vec)])
    text = _deck(e, f"free-running core, band {band}", band, body,
                 f"flo={CENTRES[band]:.6e} ainj=0 thlo=0 aclo=0")
    raw = _run(e, f"free_band{band}", text, FREE_STOP)
    t = raw.time
    v = {n: raw.vec(f"v(xdut.{n})") for n in TANKS}
    d = v["ip"] - v["in"]
    try:
        f0 = rising_frequency(t, d, t[-1] - FREE_WINDOW)
    except ValueError as exc:
        raise SimError(f"free_band{band}: the core did not oscillate ({exc})") from None
    periods = int(FREE_WINDOW * f0)
    c = {n: harmonics(t, v[n], f0, t[-1], periods, HARMONICS) for n in TANKS}
    c1 = c["ip"][1] - c["in"][1]
    if abs(c1) < START_FLOOR:
        raise SimError(f"free_band{band}: {abs(c1):.3g} V differential, the core did not start")
    q_i = math.degrees(np.angle((c["qp"][1] - c["qn"][1]) / c1))
    if abs(abs(q_i) - 90) > QUAD_TOL:
        raise SimError(f"free_band{band}: Q - I = {q_i:.1f} deg, not in quadrature")
    # time origin: ip - in at its crest
    turn = np.exp(-1j * np.angle(c1) * np.arange(HARMONICS + 1))
    return {"f0": f0, "vosc": abs(c1), "wave": {n: c[n] * turn for n in TANKS}}


def tank_ac(e, band):
    """(b) AC current into ip, out of in; cs held at vdd so that the pairs are off."""
    lo, hi, n = TANK_AC
    body = "\n".join(["vcs xdut.cs 0 {vdd}", "iz xdut.in xdut.ip dc 0 ac 1",
                      _control(f".ac lin {n} {lo:.4e} {hi:.4e}", "v(xdut.ip) v(xdut.in)")])
    text = _deck(e, f"loaded tank, band {band}", band, body, "flo=1e9 ainj=0 thlo=0 aclo=0")
    raw = _run(e, f"tank_band{band}", text)
    z = np.abs(raw.vec("v(xdut.ip)") - raw.vec("v(xdut.in)"))
    try:
        fres, h0, f_lo, f_hi = peak_and_band(raw.scale.real, z)
    except ValueError as exc:
        raise SimError(f"tank_band{band}: {exc}") from None
    return {"fres": fres, "h0": h0, "q": fres / (f_hi - f_lo)}


def injection_ac(e, band):
    """(c) AC transfer from the 2 x 50 ohm source's differential EMF to gp - gn."""
    lo, hi, n = INJ_AC
    body = _control(f".ac lin {n} {lo:.4e} {hi:.4e}", "v(xdut.gp) v(xdut.gn)")
    text = _deck(e, f"injection path, band {band}", band, body, "flo=1e9 ainj=0 thlo=0 aclo=0.5")
    raw = _run(e, f"inj_band{band}", text)
    return {"f": raw.scale.real.copy(), "t": np.abs(raw.vec("v(xdut.gp)") - raw.vec("v(xdut.gn)"))}


def _source(node, c, f0):
    terms = [f"{c[0].real:.7f}"] + [
        f"{abs(c[k]):.7f}*cos({2 * math.pi * k * f0:.10e}*time+({np.angle(c[k]):.7f}))"
        for k in range(1, len(c))]
    return f"bf{node} xdut.{node} 0 v = " + " + ".join(terms)


def forced_run(e, band, free, phase):
    """(d) one run: the tank nodes replay the free-running waveforms, LO at 2 f0 and `phase`.

    Returns the differential-mode current into the I tank at f0 (I_ip - I_in) / 2 and
    gp - gn at 2 f0, both complex.
    """
    f0 = free["f0"]
    lines = [_source(n, free["wave"][n], f0) for n in TANKS]
    vec = "i(bfip) i(bfin) v(xdut.gp) v(xdut.gn)"
    body = "\n".join(lines + [f".save {vec}", _control(f".tran 1p {FORCED_STOP:.4e} 0 1p", vec)])
    text = _deck(e, f"mixer current, band {band}, LO at {phase} deg", band, body,
                 f"flo={2 * f0:.8e} ainj={AINJ} thlo={phase} aclo=0")
    raw = _run(e, f"mixer_band{band}_{phase}", text, FORCED_STOP)
    t = raw.time
    periods = int((t[-1] - FORCED_FROM) * f0)
    # ngspice's branch current flows into the source's + node: the source drives -i
    i_ip = -harmonics(t, raw.vec("i(bfip)"), f0, t[-1], periods, 1)[1]
    i_in = -harmonics(t, raw.vec("i(bfin)"), f0, t[-1], periods, 1)[1]
    gate = harmonics(t, raw.vec("v(xdut.gp)") - raw.vec("v(xdut.gn)"), f0, t[-1], periods, 2)[2]
    return (i_ip - i_in) / 2, gate


def pumped_current(free, runs):
    """I_inj: the largest part of the pumped current in quadrature with the I tank's voltage.

    Over the LO phase th the current is B + A exp(j th) + C exp(-j th) + a remainder; B
    does not turn with the input and moves no edge, A and C do. Returns (I_inj, fit
    residual), both A.
    """
    th = np.radians(PHASES)
    d = np.array([r[0] for r in runs])
    b = d.mean()
    a = np.mean(d * np.exp(-1j * th))
    c = np.mean(d * np.exp(1j * th))
    resid = float(np.max(np.abs(d - (b + a * np.exp(1j * th) + c * np.exp(-1j * th)))))
    v = free["wave"]["ip"][1] - free["wave"]["in"][1]
    turn = np.exp(-1j * np.angle(v))
    return float(abs(a * turn - np.conj(c * turn))), resid


def band_parameters(e, band, pool):
    """Every block bench of one band: the model's parameters and the figures behind them."""
    tank = pool.submit(tank_ac, e, band)
    inj = pool.submit(injection_ac, e, band)
    free = free_running(e, band)
    runs = list(pool.map(lambda p: forced_run(e, band, free, p), PHASES))
    tank, inj = tank.result(), inj.result()
    i_inj, resid = pumped_current(free, runs)
    i_osc = free["vosc"] / tank["h0"]
    gate = float(np.mean([abs(r[1]) for r in runs]))
    t_at = float(np.interp(2 * free["f0"], inj["f"], inj["t"]))
    return {"band": band, "f0": free["f0"], "vosc": free["vosc"], "q": tank["q"],
            "h0": tank["h0"], "fres": tank["fres"], "i_inj": i_inj, "i_osc": i_osc,
            "eta": i_inj / i_osc, "gate": gate, "gate_ac": 2 * AINJ * t_at, "resid": resid,
            "inj_f": inj["f"], "inj_t": inj["t"]}


def eta_at(p, finj):
    """eta at input finj: the large-signal value at 2 f0, scaled by the AC path's shape."""
    f, t = p["inj_f"], p["inj_t"]
    if not f[0] <= finj <= f[-1]:
        raise SimError(f"band {p['band']}: {finj / 1e9:.4f} GHz outside the injection sweep")
    return p["eta"] * float(np.interp(finj, f, t) / np.interp(2 * p["f0"], f, t))


# ---- Verilog-A model

def compile_model(folder):
    """OpenVAF: model/addivq_pd.va into folder; the .osdi path, SimError on failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "addivq_pd.osdi"
    if shutil.which("openvaf") is None:
        raise SimError("openvaf not found")
    proc = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    if proc.returncode != 0 or not osdi.is_file():
        raise SimError(f"openvaf failed: {(proc.stderr or proc.stdout).strip()[:300]}")
    return osdi


def model_deck(osdi, f0, q, eta, finj, stop=EDGE_STOP):
    return "\n".join([
        f"addivq_pd: {finj / 1e9:.4f} GHz in",
        f".model pd addivq_pd f0={f0:.8e} q={q:.6g} eta={eta:.8g} finj={finj:.8e}",
        "npd phi pd",
        ".ic v(phi)=0",
        f".tran {MODEL_STEP:.3e} {stop:.6e} 0 {MODEL_STEP:.3e} uic",
        ".control", f"pre_osdi {osdi}", "run", "write run.raw v(phi)", ".endc", ".end", ""])


def model_locked(osdi, folder, f0, q, eta, finj, stop=EDGE_STOP):
    """One model run in folder: True when phi drifts under LOCK_DEG over the last LOCK_WINDOW."""
    if not 0 <= eta < 1:
        raise SimError(f"eta = {eta:.4g} at {finj / 1e9:.4f} GHz: Adler's relation needs eta < 1")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(model_deck(osdi, f0, q, eta, finj, stop))
    with _SLOTS:
        run = run_ngspice("run.sp", folder, "run.raw", stop=stop)
    try:
        raw = run.check()
    except SimError as exc:
        raise SimError(f"{folder.name}: {exc}") from None
    t, phi = raw.time, raw.vec("v(phi)")
    last = t >= t[-1] - LOCK_WINDOW
    return bool(np.degrees(np.ptp(phi[last])) < LOCK_DEG)


def model_edge(osdi, folder, p, side, count):
    """Input frequency of one edge (side -1 low, +1 high): last locked to RESOLUTION."""
    centre = 2 * p["f0"]

    def locked(finj, tag):
        count[0] += 1
        return model_locked(osdi, Path(folder) / tag, p["f0"], p["q"], eta_at(p, finj), finj)

    name = "lo" if side < 0 else "hi"
    if not locked(centre, f"b{p['band']}_{name}_centre"):
        raise SimError(f"band {p['band']}: the model does not lock at 2 f0")
    inner, span = centre, centre / p["q"]
    for k in range(GROW + 1):
        outer = centre + side * span
        if not locked(outer, f"b{p['band']}_{name}_out{k}"):
            break
        inner, span = outer, 2 * span
    else:
        raise SimError(f"band {p['band']}: the model locks {span / 2e9:.3g} GHz off 2 f0")
    step = 0
    while abs(outer - inner) > RESOLUTION:
        mid = 0.5 * (inner + outer)
        if locked(mid, f"b{p['band']}_{name}_{step}"):
            inner = mid
        else:
            outer = mid
        step += 1
    return inner


def model_edges(osdi, folder, params, count, pool):
    """{band: (lo, hi)} for every band in params, the edge searches in parallel."""
    jobs = {(p["band"], s): pool.submit(model_edge, osdi, folder, p, s, count)
            for p in params for s in (-1, 1)}
    return {p["band"]: (jobs[p["band"], -1].result(), jobs[p["band"], 1].result())
            for p in params}


# ---- ranges

def covered_span(edges):
    """Ends of the longest stretch of input that the ranges cover without a gap."""
    spans = sorted(edges.values())
    runs, (lo, hi) = [], spans[0]
    for a, b in spans[1:]:
        if a <= hi:
            hi = max(hi, b)
        else:
            runs.append((lo, hi))
            lo, hi = a, b
    runs.append((lo, hi))
    return max(runs, key=lambda r: r[1] - r[0])


def range_figures(edges):
    bands = sorted(edges)
    widths = [edges[b][1] - edges[b][0] for b in bands]
    overlaps = [edges[a][1] - edges[b][0] for a, b in zip(bands, bands[1:])]
    lo, hi = covered_span(edges)
    return {"min_width_ghz": min(widths) / 1e9, "min_overlap_mhz": min(overlaps) / 1e6,
            "union_lo_ghz": lo / 1e9, "union_hi_ghz": hi / 1e9}


def parameter_figures(p, lo, hi):
    b = p["band"]
    return {f"band{b}_lo_ghz": lo / 1e9, f"band{b}_hi_ghz": hi / 1e9,
            f"f0_band{b}_ghz": p["f0"] / 1e9, f"q_band{b}": p["q"], f"h0_band{b}_ohm": p["h0"],
            f"eta_band{b}": p["eta"], f"fres_band{b}_ghz": p["fres"] / 1e9,
            f"vosc_band{b}_mv": 1e3 * p["vosc"], f"iinj_band{b}_ua": 1e6 * p["i_inj"],
            f"gate_band{b}_mv": 1e3 * p["gate"], f"gate_ac_band{b}_mv": 1e3 * p["gate_ac"]}


def main():
    e = env()
    count = [0]
    try:
        osdi = compile_model(e["dir"] / "model")
        with ThreadPoolExecutor(16) as pool:
            params = list(pool.map(lambda b: band_parameters(e, b, pool), BANDS))
            edges = model_edges(osdi, e["dir"] / "model" / "runs", params, count, pool)
        figures = range_figures(edges)
        for p in params:
            figures.update(parameter_figures(p, *edges[p["band"]]))
        figures["model_runs"] = count[0]
    except (SimError, RawError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        nan_figures(FIGURES)
        return 1
    bad = [k for k, v in figures.items() if not math.isfinite(v)]
    if bad:
        print(f"model: not a number: {', '.join(bad)}", file=sys.stderr)
        nan_figures(FIGURES)
        return 1
    print_figures({k: figures[k] for k in FIGURES})
    return 0


if __name__ == "__main__":
    sys.exit(main())
