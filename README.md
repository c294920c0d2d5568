# addivq — quadrature divide-by-two injection-locked frequency divider, IHP SG13G2

addivq divides a differential LO of 22–25 GHz by two and delivers four differential
outputs at 11–12.5 GHz in quadrature: I and Q for the receive mixers (RX) and I and Q for
the transmit mixers (TX), with RX-Q (and TX-Q) lagging I by 90°. Four switched ranges cover
the input band. It is a mixer-loop quadrature ILFD: two NMOS cross-coupled LC oscillators
on one common source node, coupled by a loop of four PMOS mixers whose gates carry the 2f
injection, on sg13_lv devices, hand-written SPICE for ngspice. The core is drawn
(layout/core.py, 130 × 98 µm) and every transistor row runs on its extraction; the other
blocks run on their schematics with estimated wire loads. The tank inductors are lumped
models (Q = 10) outside the core.

## 1. Block diagram

```
 inp,inn ─► inj ──gp,gn──► ┌─────────── core (ip/addivq_core.sp, drawn) ──────────────┐
 (AC-coupled,  (rppd loads, │ I pair, Q pair: cross-coupled NMOS on one common node cs │
  2 x 50 ohm)   peaking L)  │ 4 PMOS mixers ip→qp→in→qn→ip, gates gp gn gp gn         │
 band1,band0 ─► ctrl ─t,tb─►│ I bank, Q bank: 3 thermometer units each                │
        seq ──► ctrl        │ fixed tank MIMs, single-ended; tail on td (2 pF to vss) │
                            └──┬──────┬──────┬──────┬───────────── cs ──┬─────────────┘
 iref ─► bias ─► all tails     ip     in     qp     qn     each: 450 pH (Q=10) to vdd
                               │             │            cs ─ 400 pH ─ td (2f resonator)
                               ├─► buf RX-I, buf TX-I (select tied direct)
                               │             ├─► buf RX-Q, buf TX-Q (select = sel, selb)
                               └──► seq ◄────┘ (samples Q with I, and I with Q) ─► ctrl ─► sel
```

The blocks, one a file:

| block | file | what it is |
|---|---|---|
| addivq | ip/addivq.sp | top level: the blocks and the estimated wire loads outside the core |
| addivq_core | ip/addivq_core.sp, layout/core.py | 32 µm pairs on a 6 mA shared tail, mixer loop, band banks; drawn (doc/floorplan.md, 5) |
| addivq_ind | ip/addivq_ind.sp | lumped inductor, series r for Q = 10 at 12 GHz |
| addivq_inj | ip/addivq_inj.sp | injection amplifier: MIM input, NMOS pair on a 5 mA cascode tail, rppd loads with inductive peaking, MIM output to gp/gn |
| addivq_buf | ip/addivq_buf.sp | CML output buffer, two input pairs on shared rppd loads, polarity select |
| addivq_seq | ip/addivq_seq.sp | sequence detector: two CML latches (I samples Q, Q samples I), low-pass, CMOS bit |
| addivq_bias | ip/addivq_bias.sp | cascode NMOS mirror from iref, fast start-up, vbm (vdd − \|Vtp\|) and vcmi |
| addivq_ctrl | ip/addivq_ctrl.sp | kit standard cells: band code to thermometer, sequence to the Q buffers' select |

The pins of the top level:

| pin | level |
|---|---|
| vdd, vss | 1.14–1.26 V |
| inp, inn | LO, any DC, 200 mV differential peak behind 2 × 50 Ω, AC-coupled inside |
| iref | 100 µA sunk into the pin |
| band1, band0 | static CMOS: band 0 … 3, centres 21.7, 22.95, 24.2, 25.5 GHz in |
| rxi_p/n, rxq_p/n, txi_p/n, txq_p/n | f_in/2, 50 fF each; RX-Q lags RX-I by 90°, TX alike |

## 2. Results

From the sign-off runs of commit fc600a6 (2026-12-21): `signoff run
signoff/addivq_core.toml`, verdict SIGNOFF PASS, and `signoff run signoff/addivq.toml`,
whose rows all ran on the drawn core's extraction (the other blocks on their schematics
with estimated wire loads; signoff's own table words each status "on the schematic", as
not every block is drawn). The later commits aim the planted fault tied_select at another
row and change documents; `.ci/run` (section 4) repeats both runs. The schematic column
is the sign-off run of commit 7a8dbb5, before the core was drawn.

The drawn core (signoff/addivq_core.toml):

| item | limit | result |
|---|---|---|
| KLayout DRC, kit deck | clean | clean |
| LVS (Magic, netgen) | match | match; the planted fault mixer_drain is caught |
| core_start: smallest tank swing, free-running from the supply ramp, four bands | ≥ 500 mV | 703 mV (fast_cold; tt 712, slow_hot 714, slow_cold 853) |
| area | — | 12,727 µm² |

The rows of the specification, extracted against schematic:

| row (specification) | limit | extracted core | schematic | status (extracted) |
|---|---|---|---|---|
| lock_grid: inputs 22.0 … 25.0 GHz locked | ≥ 7 of 7 | 7 at tt, fast_cold, slow_cold; **6 at slow_hot** (22.0 GHz) | 7 at every corner | **missed** |
| range_width, range_overlap (model) | ≥ 0.9 GHz, ≥ 100 MHz | — | — | not built |
| quad_phase: mean ± 3σ, 30 samples, tt | −4 … +4° | **−5.28 … +4.93°** (mean −0.18°, σ 1.70°) | −3.99 … +3.66° (σ 1.28°) | **missed** |
| iq_amplitude: mean ± 3σ, 30 samples, tt | −0.5 … +0.5 dB | −0.26 … +0.20 dB | −0.26 … +0.14 dB | met |
| swing: smallest buffer output peak | ≥ 250 mV | 300 mV (slow_cold; tt 346, slow_hot 329, fast_cold 343) | 326 mV (slow_hot) | met |
| power, tt | ≤ 26 mW | 25.0 mW | 25.0 mW | met |
| edge_match (model against transistors) | ≤ 150 MHz | transistor edges of band 1: 22.19 and 23.69 GHz; model not built | 22.13 and 23.69 GHz | not built |
| lock_tt: op235 drift, tt | ≤ 5° | 0.04° | 0.03° | met |
| startup: bands started, LO at zero | 4 of 4 | 4 at every corner (band 0 at slow_hot 635 mV) | 4 at every corner | met |
| inj_stability: gate ringing 2 ns after a kick | ≤ 5 mV | at most 7.4e-6 mV | at most 8.4e-6 mV | met |
| bias_stability: bias-line overshoot | ≤ 10 % | 6.5 % (slow_cold; tt 2.0) | 8.1 % (slow_cold) | met |
| ctrl_bench, ctrl_reset, flow_slack_slow, flow_slack_fast, flow_route | 0 / ≥ 0 | — | — | not built |
| union_lo, union_hi (stretch, model) | ≤ 21.5, ≥ 26.0 GHz | — | — | not built |
| power_stretch (stretch) | ≤ 14 mW | 25.0 mW | 25.0 mW | missed |

The project's own rows, on the extracted core:

| row | limit | result | status |
|---|---|---|---|
| seq_235, seq_235_mc, seq_grid, sequence: Q lags I as delivered | 1 | 1 at tt, in all 30 samples, at every locked grid input, after both kicks and the band change at every corner | met |
| quad_grid: worst quadrature error over the locked grid | ≤ 4° | 0.43° (slow_cold) | met |
| quad_kick_ip, quad_kick_qp, quad_kick_tt, sequence_tt | −4 … +4°, 1 | −0.14 … +0.03°; 1 | met |
| quad_skew: 1 % I/Q inductance, 10 fF on ip | −4 … +4° | 20.2° (tt), 19.0 … 30.7° over the corners (schematic 16.1 … 28.9°) | **missed** |
| pos_235: 23.5 GHz within band 1 | 0.2 … 0.8 | 0.87 (schematic 0.88) | **missed** |
| planted faults split_tail (schematic and layout), tied_select | caught | split_tail caught; tied_select not caught in that run, aimed since at seq_235_mc and caught in CI (section 4; doc/failures.md, 18) | met |

Band used at each grid input 22.0 … 25.0 GHz (lockgrid): tt and fast_cold 0, 1, 1, 1, 2,
2, 3; slow_hot none, 1, 1, 2, 2, 2, 3; slow_cold 0, 1, 1, 2, 2, 2, 3. Free-running
centres at tt on the extraction (whole divider, LO at zero, development runs): 21.70,
23.00, 24.26, 25.57 GHz against the plan's 21.7, 22.95, 24.2, 25.5.

## 3. Status

The state of each part, with its source:

- Drawn: the core, clean in DRC and matched in LVS, its extraction in every transistor row
  (doc/floorplan.md, 5). The extraction moved the bands 6–9 % down; the fixed tank MIM and
  the bank units were retuned on it, and the Q tank's fixed MIM carries a 0.25 fF trim
  for the drawn core's I/Q capacitance (doc/failures.md, 18).
- Works on the extracted core: every grid input locks with Q lagging I at tt, fast_cold
  and slow_cold; the core starts in every band at every corner; the injection amplifier
  does not ring; the bias lines overshoot at most 6.5 %.
- Missed on the extracted core (signoff/pending, each with its figure and attempts):
  lock_grid at slow_hot (22.0 GHz between bands; the ranges there are narrower than the
  band steps leave room for), quad_phase over mismatch (σ 1.70° where 1.28° passed on
  the schematic), quad_skew, pos_235, the plan's 3° budget (quad_target); and on the
  extracted core quadkick's two kicks leave the core in one sequence, so the row sequence
  no longer sees both starts (seq_starts).
- Not built: the Verilog-A model and its rows, the control RTL and flow, the datasheet,
  the divide-by-four variant.
- Departure from the specification: the injection pair carries inductive peaking besides
  its rppd loads (doc/failures.md, 4 and 4.1); it stands in signoff/pending for the
  specification's owner.

## 4. How to run

The project needs these tools of the machine: **signoff** (the project's sign-off
command), ngspice, Magic, KLayout's Python module (`$PYTHON_EXE`), the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with pip, and make. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`
with its reason.

- Main job, the drawn core (DRC, LVS, extraction, core_start) and then the whole divider:
  `make signoff`
- Tests (pytest of the measurement library, the benches and the netlist merge, then the
  sign-off): `make check`

Both install the Python packages the project imports (numpy, pytest) first, and build the
layout: `make layout` draws the core into build/layout/ (never committed), extracts it
with `signoff extract` (Magic) and merges its fingers into the netlist that every
transistor row simulates (layout/simnet.py; doc/failures.md, 18). `make plots` redraws
doc/layout.png. `.ci/run` runs `make check`, prints `signoff/pending` and fails when a
test fails or either sign-off ends other than PASS or OPEN. While designing, one bench at
one corner: `signoff sim signoff/addivq.toml op235 --corner tt --samples 0`.

One op235 run (whole divider on the extracted core, 16 ns from the supply ramp, 1 ps
maximum step) takes about 100 s on one core (ngspice 45, tt). The sign-off runs of commit
fc600a6 took 4 minutes for the drawn core and 43 for the whole divider (39 for its rows,
4 for the planted faults) on 8 cores, with development runs sharing the machine.
The whole `.ci/run` on a clean clone of commit 28c92cc, with an empty HOME, took 46
minutes on 8 cores (2026-12-21): pytest 43 passed; the drawn core SIGNOFF PASS (its
planted fault mixer_drain caught); the whole divider SIGNOFF OPEN with the figures of
section 2, 30 minutes for its rows and 13 for the planted faults split_tail and
tied_select, both caught. The first cut's CI took 27 minutes.

## 5. Files

- `ip/` the blocks; `benches/` the plain decks op235, stability and coreosc and the shared
  fixture `addivq_tb.inc`; `meas/` the measurement library and the bench scripts (the
  posts of op235 and stability, and the command benches lockgrid, quadkick, edges and
  startup, which write their own decks around the same fixture).
- `layout/core.py` the core's layout (klayout.db, the kit's PCells); `layout/simnet.py`
  the merge of Magic's extraction into the simulated netlist; `layout/extract.toml` the
  configuration `signoff extract` reads for it; `layout/png.py` the picture.
- `signoff/addivq.toml` the whole divider's configuration (it includes the locked
  `signoff/addivq.limits.toml`); `signoff/addivq_core.toml` the drawn core's (it includes
  the locked `signoff/addivq_core.limits.toml`); `signoff/pending` what is not met or not
  built.
- `tests/` pytest; `tests/cases/` inputs the project writes (test decks, the netlist
  merge's test netlists, the planted faults' patches in `tests/cases/faults/`).
- `doc/failures.md` each design failure met, with cause and fix; `doc/design_review.rst`
  the review table (design review D0–D14 and the second review's cases);
  `doc/floorplan.md` the floorplan, the drawn core and the wire loads outside it;
  `doc/corners.md` the crossings of the specification's ranges and the device voltages;
  `doc/layout.png` the drawn core.
