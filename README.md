# addivq — quadrature divide-by-two injection-locked frequency divider, IHP SG13G2

addivq divides a differential LO of 22–25 GHz by two and delivers four differential
outputs at 11–12.5 GHz in quadrature: I and Q for the receive mixers (RX) and I and Q for
the transmit mixers (TX), with RX-Q (and TX-Q) lagging I by 90°. Four switched ranges cover
the input band, and two 5-bit codes trim the I/Q phase. It is a mixer-loop quadrature ILFD:
two NMOS cross-coupled LC oscillators on one common source node, coupled by a loop of four
PMOS mixers whose gates carry the 2f injection, on sg13_lv devices, hand-written SPICE for
ngspice. The core is drawn with its tank shunts and trim units (layout/core.py, 174.5 ×
96.0 µm, 16,747 µm²; doc/floorplan.md, 5) and every transistor row runs on its extraction;
the other blocks run on their schematics with estimated wire loads, and the tank inductors
are lumped models (Q = 10) outside the core. A Verilog-A phase-domain model
(model/addivq_pd.va) carries the locking-range rows; the control logic is RTL
(rtl/addivq_ctrl.sv) through the kit's OpenROAD flow. The datasheet is doc/datasheet.md.
The divide-by-four variant (addivq4) stops at its core bench (doc/ci.md, 5; doc/failures.md,
21).

## 1. Block diagram

```
 inp,inn ─► inj ──gp,gn───► ┌───────────── core (ip/addivq_core.sp, drawn) ──────────────┐
 (AC-coupled,  (rppd loads, │ I pair, Q pair: cross-coupled NMOS on one common node cs   │
  2 x 50 ohm)   peaking L)  │ 4 PMOS mixers ip→qp→in→qn→ip, gates gp gn gp gn            │
 band1,band0 ─► ctrl ─t,tb─►│ I bank, Q bank: 3 thermometer units each                   │
 trim_n,trim_r ► ctrl ti,tq►│ I trim, Q trim: 4 binary units on each tank node           │
        seq ──► ctrl        │ 3 kΩ across each tank; fixed MIMs, single-ended            │
                            │ 5 mA tail on td (2 pF to vss)                              │
                            └──┬──────┬──────┬──────┬───────────── cs ──┬────────────────┘
 iref ─► bias ─► all tails     ip     in     qp     qn     each: 450 pH (Q=10) to vdd
                               │             │            cs ─ 300 pH ─ td (2f resonator)
                               ├─► buf RX-I, buf TX-I (select tied direct)
                               │             ├─► buf RX-Q, buf TX-Q (select = sel, selb)
                               └──► seq ◄────┘ (samples Q with I, and I with Q) ─► ctrl ─► sel
```

The blocks, one a file:

| block | file | what it is |
|---|---|---|
| addivq | ip/addivq.sp | top level: the blocks and the estimated wire loads outside the core |
| addivq_core | ip/addivq_core.sp, layout/core.py | 32 µm pairs on a 5 mA shared tail, mixer loop, band banks sized for equal overlaps at slow_hot with band 0 placed lower for fast devices at 85 °C, a 3 kΩ shunt across each tank, I/Q trim units (four binary units on each tank node); drawn (doc/floorplan.md, 5 and 5.1) |
| addivq_ind | ip/addivq_ind.sp | lumped inductor, series r for Q = 10 at 12 GHz |
| addivq_inj | ip/addivq_inj.sp | injection amplifier: MIM input, NMOS pair on a 5 mA cascode tail, rppd loads with inductive peaking, MIM output to gp/gn |
| addivq_buf | ip/addivq_buf.sp | CML output buffer, two input pairs on shared rppd loads, polarity select |
| addivq_seq | ip/addivq_seq.sp | sequence detector: two CML latches (I samples Q, Q samples I), low-pass, CMOS bit |
| addivq_bias | ip/addivq_bias.sp | cascode NMOS mirror from iref, fast start-up, vbm (vdd − \|Vtp\|) and vcmi |
| addivq_ctrl | rtl/addivq_ctrl.sv → ip/addivq_ctrl.sp | band code to thermometer with complements, sequence to the Q buffers' select, the trim code for the core's sequence to the I or Q trim units; the netlist is the OpenROAD flow's (flow/run.sh), written to SPICE by Yosys in kit standard cells |
| addivq4_core | ip/addivq4_core.sp | the divide-by-four variant's core, first cut: the same 32 µm pairs on one common node with a 0.8 nH 2f resonator, 1.2 nH tanks, no mixer loop, the LO into cs through a 48 µm NMOS on gp (a dummy on gn); on its core bench only (meas/d4core.py) |

## 2. Results

From `.ci/run` on a clean clone of commit a95e2a7 with an empty HOME (2026-12-23), the
design with quadrature margin and trim (architecture, "Beyond the specification", step 1:
a 5 mA core tail, a 3 kΩ shunt across each tank, a 300 pH 2f resonator, the trim units at
code 0) and band 0 placed lower for fast devices at 85 °C (design review D25). The run was
green: pytest 130 passed, the drawn core SIGNOFF PASS, the divider and the variant SIGNOFF
OPEN, every failed item on signoff/pending; 69.3 minutes on 8 cores and 469 CPU-minutes
(doc/ci.md, 8). Every row below is that run's unless it names another. The transistor rows
run on the drawn core's extraction, the other blocks on their schematics; the model rows
run the Verilog-A model on block benches of the same netlists. The figures of the design
before issue 17 (the CI run of commit 95d34e5) are in doc/ci.md, 4. doc/datasheet.md is generated from this run's three sign-offs
(`make datasheet`, doc/ci.md, 8). Only a last line `SIGNOFF PASS` is signed off; what is
not met stands in signoff/pending with its reason.

The drawn core (signoff/addivq_core.toml):

| item | limit | result | source |
|---|---|---|---|
| KLayout DRC, kit deck | clean | clean | drawn core |
| LVS (Magic, netgen); the planted fault mixer_drain | match; caught | match (154 devices, 25 ports); caught | drawn core |
| core_start: smallest tank swing, free-running from the supply ramp, four bands | ≥ 500 mV | 607.7 mV (fast_cold; tt 631.2, slow_hot 637.8, slow_cold 774.3) | extracted |
| area | — | 16,747 µm², 174.5 × 96.0 µm, drawn with the tank shunts and trim units (doc/floorplan.md, 5; 12,727 µm² before them) | drawn core |

The rows of the specification (signoff/addivq.toml):

| row (specification) | limit | result | source | status |
|---|---|---|---|---|
| lock_grid: inputs 22.0 … 25.0 GHz locked | ≥ 7 of 7 | 7 at every corner | extracted | met |
| range_width: narrowest range | ≥ 0.9 GHz | 1.113 GHz (slow_hot, band 0; tt 1.534, fast_cold 2.144, slow_cold 1.876) | model | met |
| range_overlap: smallest overlap | ≥ 100 MHz | 181.6 MHz (slow_hot, bands 0 and 1; tt 706, fast_cold 1557, slow_cold 1080) | model | met |
| quad_phase: mean ± 3σ, 30 samples, tt | −4 … +4° | −3.86 … +3.29° (mean −0.29°, σ 1.19°); 100 samples of seed 7 read −4.39 … +3.76° (mean −0.32°, σ 1.359°; development run of commit ae1f02a's design), at which the row passes in 25.8 % of draws (doc/quad100.txt, `make quad100`; signoff/pending, quad_target) | extracted | missed: 100 samples of seed 7 read −4.39 … +3.76° (doc/quad100.txt); the sign-off's 30-sample draw passes |
| iq_amplitude: mean ± 3σ, 30 samples, tt | −0.5 … +0.5 dB | −0.29 … +0.24 dB | extracted | met |
| swing: smallest buffer output peak | ≥ 250 mV | 304 mV (slow_hot; tt 324, fast_cold 320, slow_cold 316) | extracted | met |
| power, tt | ≤ 26 mW | 23.71 mW (30 samples 23.19 … 24.88 mW) | extracted | met |
| edge_match: band 1's edges, model against transistors, tt | ≤ 150 MHz | 120.6 MHz (transistors 22.338–23.852 GHz, model 22.296–23.972 GHz) | model, extracted | met |
| lock_tt: op235 drift, tt | ≤ 5° | 0.056° | extracted | met |
| startup: bands started, LO at zero | 4 of 4 | 4 at every corner (smallest 562 mV, band 0 at slow_cold) | extracted | met |
| inj_stability: gate ringing 2 ns after a kick | ≤ 5 mV | 3.2e-6 mV at most (fast_cold) | schematic block | met |
| bias_stability: bias-line overshoot | ≤ 10 % | 6.8 % (slow_cold) | schematic block | met |
| ctrl_bench, ctrl_reset: every input code (2^13), outputs unknown after power-up | 0, 0 | 0, 0 | RTL (Icarus) | met |
| flow_slack_slow, flow_slack_fast, flow_route | ≥ 0, ≥ 0 ns, 0 | 0.335 ns, 0.211 ns, 0 (62 cells) | OpenROAD flow | met |
| union_lo, union_hi (stretch) | ≤ 21.5, ≥ 26.0 GHz | 21.47 (tt) and 25.35 GHz (slow_hot) at worst | model | union_lo met, union_hi missed |
| power_stretch (stretch) | ≤ 14 mW | 23.71 mW | extracted | missed |

The supply split at 23.5 GHz, tt (op235): core with its inductors 5.61 mA, injection
amplifier 5.55, four buffers 7.46, detector 0.28, bias 0.67, control 0.09; 19.66 mA, 19.76 mA
with the 100 µA reference, 23.71 mW.

The project's own rows, on the extracted core:

| row | limit | result | status |
|---|---|---|---|
| seq_235, seq_235_mc, seq_grid, sequence: Q lags I as delivered | 1 | 1 at tt, in all 30 samples (14 started reversed), at every locked grid input, after both kicks and the band change at every corner | met |
| seq_forced: both forced starts deliver Q lagging I, tt | 1 | 1 | met |
| pos_235: 23.5 GHz within band 1 | 0.2 … 0.8 | 0.768 | met |
| quad_grid: worst quadrature error over the locked grid | ≤ 4° | 0.52° (slow_cold) | met |
| lock_grid_ff_hot: lock_grid with ff devices and bcs passives at 85 °C, 1.14 and 1.26 V | 7 of 7 | 7 at both (22.0 GHz in band 0, 0.22° and 0.19° of drift) | met |
| quad_kick_ip, quad_kick_qp, quad_kick_tt, sequence_tt | −4 … +4°, 1 | −0.31 … −0.05°; 1 | met |
| inj_gate_22, inj_gate_25: mixer gate swing at 22.0 and 25.0 GHz, slow_hot | ≥ 445, ≥ 355 mV | 627, 503 mV | met |
| quad_skew: 1 % I/Q inductance, 10 fF on ip | −4 … +4° | 21.3° (tt), 16.7 … 25.4° over the corners | **missed** (out of reach in the configuration) |
| trim_span_pos, trim_span_neg: codes ±15 against code 0, home band, every corner | ≥ +6°, ≤ −6° | +6.78/−6.75° (tt), +9.56/−9.58° (slow_hot, band 2), +8.32/−8.31° (fast_cold), +7.94/−7.95° (slow_cold, band 2) | met |
| trim_step, trim_monotone: largest step between adjacent codes, monotone, tt | ≤ 0.55°, 1 | 0.483° (bits 0.483, 0.934, 1.876, 3.703° on I), 1 | met |
| trim_residual_lo, trim_residual_hi: trimmed error, mean ± 3σ, 10 samples in both forced starts, each start its own code, tt | ≥ −1°, ≤ +1° | −0.84 … +0.72° (σ 0.26°; untrimmed mean −0.57°, σ 1.43°); the two starts of one sample want codes up to 4 steps apart | met |
| trim_starts: every trimres sample in its forced start | 1 | 1 | met |
| planted faults split_tail (schematic and layout), tied_select, swapped_therm and swapped_trim (RTL), inj_coupling (injection MIMs) | caught | split_tail by lock_tt (165.9°), tied_select by seq_forced (0), swapped_therm and swapped_trim by ctrl_bench (8192 and 49152 mismatches), inj_coupling by inj_gate_22 (223 mV) | met |

The model's ranges (input GHz), from the same run:

| corner | band 0 | band 1 | band 2 | band 3 |
|---|---|---|---|---|
| tt | 21.47–23.00 | 22.30–23.97 | 23.16–24.85 | 24.03–25.63 |
| slow_hot | 21.28–22.39 | 22.21–23.51 | 23.16–24.49 | 24.09–25.35 |
| fast_cold | 21.42–23.56 | 22.01–24.41 | 22.73–25.20 | 23.63–25.88 |
| slow_cold | 20.99–22.87 | 21.79–23.87 | 22.57–24.80 | 23.46–25.63 |

The model's edges are compared with the transistors only at tt, in band 1 (edge_match).
They do not set the band. Choose the band for the corner of operation from the lockgrid
runs: a band that holds an input at one corner may not hold it at another. Band 1 fails to
hold 23.5 GHz at slow_hot (drift 57.2°), where band 2 holds it (0.13°; lockgrid at
slow_hot, the same run).

## 3. Pins

| pin | level |
|---|---|
| vdd, vss | 1.14–1.26 V |
| inp, inn | LO, any DC, 200 mV differential peak behind 2 × 50 Ω, AC-coupled inside |
| iref | 100 µA sunk into the pin |
| band1, band0 | static CMOS: band 0 … 3, 0 the lowest (the datasheet, 4, gives the ranges) |
| trim_n4 … trim_n0, trim_r4 … trim_r0 | static CMOS: two I/Q phase trim codes, all 0 untrimmed |
| rxi_p/n, rxq_p/n, txi_p/n, txq_p/n | f_in/2, 50 fF from each output pin to vss; RX-Q lags RX-I by 90°, TX alike |

The trim: a code is bit 4 the sign (0: capacitance units on the I tank, 1: on the Q tank)
and bits 3 … 0 the magnitude; trim_n applies while the detector reports Q lagging I in the
core, trim_r otherwise, so each start of the core keeps its own code (the datasheet, 6.2).

## 4. How to run

The project needs these tools of the machine: **signoff** (the project's sign-off
command), ngspice, OpenVAF, Magic, KLayout's Python module (`$PYTHON_EXE`), Icarus Verilog,
Yosys, OpenROAD with its stock flow under `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with pip, and make.

- Main job: `make signoff` installs the Python packages the project imports (numpy,
  pytest, matplotlib), draws and extracts the core, runs the control logic's flow, then
  signs off the drawn core, the whole divider and the divide-by-four variant's core bench.
- Tests: `make test` (pytest of the measurement library, the benches, the model, the
  control logic, the netlist merge, the recorders and the datasheet generator).

Only a sign-off whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending` with its reason. `.ci/run` runs both
(`make check`); the other targets (datasheet, quad100, quadsens, d4core, plots) and the CI
times are in doc/ci.md.

## 5. Files

- `ip/` the blocks (`addivq4_core.sp` the divide-by-four variant's core); `benches/` the plain decks op235, stability and coreosc, the shared
  fixture `addivq_tb.inc` and the model's block-bench fixture `addivq_pd.inc`; `meas/` the
  measurement library and the bench scripts (the posts of op235 and stability, and the
  command benches lockgrid, quadkick, edges, startup, model, trim, trimres, seqforce, ctrl
  and flow,
  and the variant's core bench d4core); `meas/quadsens.py` the quadrature sensitivity runs
  (edited copies of op235's deck); `meas/quadstat.py` the recorder of `make quad100`.
- `model/addivq_pd.va` the phase-domain model (Verilog-A for OpenVAF).
- `rtl/addivq_ctrl.sv` the control logic and `rtl/addivq_ctrl_tb.sv` its Icarus bench;
  `flow/` the flow script (`run.sh`), its ORFS configuration, constraints and the writer
  of the SPICE netlist (`spice.py`).
- `layout/core.py` the core's layout (klayout.db, the kit's PCells); `layout/simnet.py`
  the merge of Magic's extraction into the simulated netlist; `layout/extract.toml` the
  configuration `signoff extract` reads for it; `layout/png.py` the picture.
- `signoff/addivq.toml` the whole divider's configuration (it includes the locked
  `signoff/addivq.limits.toml`); `signoff/addivq_core.toml` the drawn core's (it includes
  the locked `signoff/addivq_core.limits.toml`); `signoff/addivq4.toml` the divide-by-four
  variant's, with its corners written in it; `signoff/pending` what is not met or not
  built.
- `tests/` pytest; `tests/cases/` inputs the project writes (test decks, the netlist
  merge's test netlists, constraint cases of the flow, a small sign-off run for the
  datasheet generator, a small `signoff sim` run for the quad100 recorder, the planted
  faults' patches in `tests/cases/faults/`).
- `doc/datasheet.md` the datasheet and its plots, generated by `doc/datasheet.py`;
  `doc/quadsens.txt` the quadrature sensitivities its section 6.1 reads, recorded by
  `make quadsens` (meas/quadsens.py); `doc/quad100.txt` the 100 samples its section 6
  reads, recorded by `make quad100` (meas/quadstat.py); `doc/ci.md` the CI runs and their
  time, the development runs that cut it, the results of the design before the trim and
  the divide-by-four variant's runs; `doc/out_of_reach/` the records of the three attempts
  at quad_skew that its out_of_reach entry names; `doc/failures.md` each design failure met, with cause and fix; `doc/design_review.rst`
  the review table (design review D0–D24 and the second review's cases);
  `doc/floorplan.md` the floorplan, the drawn core and the wire loads outside it;
  `doc/corners.md` the crossings of the specification's ranges and the device voltages;
  `doc/layout.png` the drawn core.
