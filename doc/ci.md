# addivq — runs: CI, development and the divide-by-four variant

The runs behind the project's figures that an integrator does not need first: the CI runs
and their time, the development runs that cut it, the results of the CI run of commit
95d34e5 (the design before the quadrature margin and trim of architecture, "Beyond the
specification", step 1: a 6 mA core tail, a 400 pH 2f resonator, no tank shunts and no
trim), the divide-by-four variant's runs and the state of each part at
that run. Moved from README.md unchanged in their figures; README.md keeps the current
results.

## 1. Make targets

The main job is `make signoff` and the tests `make test` (README.md, 4); `make check` runs
both. Both install the Python packages the project imports (numpy, pytest, matplotlib) first,
and build from source what the sign-off reads: `make layout` draws the core into
build/layout/ (never committed), extracts it with `signoff extract` (Magic) and merges its
fingers into the netlist that every transistor row simulates (layout/simnet.py;
doc/failures.md, 18); `make flow` runs the control logic through the OpenROAD flow into
build/flow/, whose netlist signoff compares with the committed ip/addivq_ctrl.sp
(`make ctrl_netlist` copies it in). The model bench compiles model/addivq_pd.va with
OpenVAF into its own run folder (`make model` builds a copy in build/model/); the ctrl
bench runs the RTL bench in Icarus (`make ctrl`). After a sign-off, `make datasheet`
writes doc/datasheet.md and its plots from build/signoff/; `make plots` redraws
doc/layout.png. `make d4core` runs the variant's core bench with all four injection
mechanisms at tt and slow_hot into build/d4core/ (the sign-off runs two, at slow_hot).
`make quad100` runs op235 at tt over 100 mismatch samples of seed 7 (design review D15,
181 CPU-minutes and 24 minutes on 8 cores for the run of doc/quad100.txt, not a CI row) and records
them in doc/quad100.txt with their normal fit and the 30-sample row's pass probability
(meas/quadstat.py; design review D20), which the datasheet reads; `make quadsens`
records the datasheet's quadrature sensitivities in doc/quadsens.txt (15 op235 runs), and
`make quadsens QUADSENS_SET=all` (or `rank`, `null`) makes the other runs of that note.
`.ci/run` runs `make check`, prints `signoff/pending` and its own wall and CPU time, and
fails when a test fails or a sign-off ends other than PASS or OPEN. While designing, one bench at
one corner: `signoff sim signoff/addivq.toml op235 --corner tt --samples 0`.

## 2. CI time

One op235 run (whole divider on the extracted core, 14 ns from the supply ramp, 1 ps
maximum step) takes about 90 s of CPU (ngspice 45, tt; `signoff sim` of op235 alone). The whole `.ci/run` on a clean
clone of commit 95d34e5, with an empty HOME, took 25.4 minutes on 8 cores and 153
CPU-minutes (2026-12-21): pytest 93 passed, the drawn core's sign-off (SIGNOFF PASS), the
whole divider's rows in 18 minutes and its four planted faults in 1 (SIGNOFF OPEN), the
variant's core bench in 5 (SIGNOFF OPEN). The `.ci/run` of commit eba381b (the
sensitivity script's checks mended, no design change) was green too: 24.6 minutes, 148
CPU-minutes, pytest 94 passed, the same verdicts and figures. The `.ci/run` of commit 15ae99d had taken 42.6
minutes and 268 CPU-minutes with the same benches and figures; why this run needed less
CPU was not examined. The review's run of commit 42f414e 72 minutes and about 500 CPU-minutes. The
aim of 200 CPU-minutes, for a machine of two cores, is met.


## 3. The cuts for CI time

The cuts for CI time (design review D19), each checked in development runs of 2026-12-21
at tt and slow_hot:

- The planted fault inj_coupling is aimed at inj_gate_22, one AC run of
  benches/injgate.sp at slow_hot, in place of range_width, which reran the model bench at
  four corners (about 27 CPU-minutes); the rows inj_gate_22 (≥ 445 mV) and inj_gate_25
  (≥ 355 mV) hold the gate swing the model's range_width needs at slow_hot.
- The model bench's mixer runs last 1 ns (were 2.5) and its free-running runs 4.5 ns
  (were 5): 384 → 219 CPU-s at tt, every model edge within 3.3 MHz. Three LO phases in
  place of four moved I_inj 2–9 % and were not kept.
- Lock runs (op235, lockgrid, the kicks of quadkick) last 14 ns (were 16): every figure
  within 0.01°, 0.3 mV and 0.04 mW; edge searches, the model's runs and the skew run keep
  16 ns, as a 14 ns edge search read a slipping input as locked (doc/failures.md, 22), and
  startup keeps 10 ns. A 2 ps maximum step was not kept: it moved f0 57–74 MHz and cost
  more CPU (23).
- The divide-by-four variant runs in its own configuration after the divider's, two
  mechanisms at slow_hot (7 minutes, 12 CPU-minutes in a development run).
- `ADDIVQ_JOBS` caps the ngspice runs at a time of every command bench (unset: up to 6).

## 4. Results of the CI run of commit 95d34e5

From `.ci/run` on a clean clone of commit 95d34e5 with an empty HOME (2026-12-21), which
runs `signoff run signoff/addivq_core.toml` (verdict SIGNOFF PASS), `signoff run
signoff/addivq.toml` and `signoff run signoff/addivq4.toml` (both SIGNOFF OPEN: what failed
is in signoff/pending). The transistor rows ran on the drawn core's extraction, the other
blocks on their schematics with estimated wire loads; signoff's own table words each such
status "on the schematic", as not every block is drawn. The model rows ran the Verilog-A
model on block benches of the same netlists. The schematic column is the sign-off run of
commit 7a8dbb5, before the core was drawn. The datasheet (doc/datasheet.md) gives every
figure at every corner.

The drawn core (signoff/addivq_core.toml):

| item | limit | result |
|---|---|---|
| KLayout DRC, kit deck | clean | clean |
| LVS (Magic, netgen) | match | match (104 devices, 17 ports); the planted fault mixer_drain is caught |
| core_start: smallest tank swing, free-running from the supply ramp, four bands | ≥ 500 mV | 745 mV (fast_cold; tt 779, slow_hot 822, slow_cold 955) |
| area | — | 12,727 µm² |

The rows of the specification:

| row (specification) | limit | result | source | status |
|---|---|---|---|---|
| lock_grid: inputs 22.0 … 25.0 GHz locked | ≥ 7 of 7 | 7 at every corner | extracted | met |
| range_width: narrowest range | ≥ 0.9 GHz | 1.24 GHz (slow_hot; tt 1.65, fast_cold 2.42, slow_cold 2.01) | model | met |
| range_overlap: smallest overlap | ≥ 100 MHz | 384 MHz (slow_hot; tt 881, fast_cold 2086, slow_cold 1425) | model | met |
| quad_phase: mean ± 3σ, 30 samples, tt | −4 … +4° | −3.88 … +3.74° (mean −0.07°, σ 1.27°), a fortunate draw: 100 samples of seed 7 read −5.08 … +5.63° (mean +0.28°, σ 1.785°; `make quad100`), at which the row passes in 0.9 % of draws (doc/failures.md, 25; signoff/pending, quad_target) | extracted | missed over the 100 samples; the sign-off's 30-sample draw passes |
| iq_amplitude: mean ± 3σ, 30 samples, tt | −0.5 … +0.5 dB | −0.26 … +0.18 dB | extracted | met |
| swing: smallest buffer output peak | ≥ 250 mV | 336 mV (slow_hot; tt 353, fast_cold 345, slow_cold 351) | extracted | met |
| power, tt | ≤ 26 mW | 25.15 mW; over the 30 samples 24.61 … 26.35 mW, σ 0.45 mW, 2 above 26 (was σ 0.81 mW, 11 above) | extracted | met |
| edge_match: band 1's edges, model against transistors, tt | ≤ 150 MHz | 133 MHz (transistors 22.523–24.063 GHz, model 22.390–24.152 GHz) | model, extracted | met |
| lock_tt: op235 drift, tt | ≤ 5° | 0.025° | extracted | met |
| startup: bands started, LO at zero | 4 of 4 | 4 at every corner (smallest 710 mV, band 0 at slow_cold) | extracted | met |
| inj_stability: gate ringing 2 ns after a kick | ≤ 5 mV | at most 3.2e-6 mV | schematic block | met |
| bias_stability: bias-line overshoot | ≤ 10 % | 6.8 % (slow_cold; tt 1.5) | schematic block | met |
| ctrl_bench, ctrl_reset: every input code, outputs unknown after power-up | 0, 0 | 0, 0 | RTL (Icarus) | met |
| flow_slack_slow, flow_slack_fast, flow_route | ≥ 0, ≥ 0 ns, 0 | 0.365 ns, 0.234 ns, 0 | OpenROAD flow | met |
| union_lo, union_hi (stretch) | ≤ 21.5, ≥ 26.0 GHz | 21.76 (tt) and 25.52 GHz (slow_hot) at worst | model | missed |
| power_stretch (stretch) | ≤ 14 mW | 25.15 mW | extracted | missed |

The supply split at 23.5 GHz, tt (op235, 0 V sources in the top level): core with its
inductors 6.71 mA, injection amplifier 5.55, four buffers 7.55, detector 0.28, bias 0.67,
control 0.09; 20.86 mA with the 100 µA reference, 25.15 mW.

The project's own rows, on the extracted core:

| row | limit | result | status |
|---|---|---|---|
| seq_235, seq_235_mc, seq_grid, sequence: Q lags I as delivered | 1 | 1 at tt, in all 30 samples, at every locked grid input, after both kicks and the band change at every corner | met |
| pos_235: 23.5 GHz within band 1 | 0.2 … 0.8 | 0.63 | met |
| quad_grid: worst quadrature error over the locked grid | ≤ 4° | 0.24° (fast_cold) | met |
| quad_kick_ip, quad_kick_qp, quad_kick_tt, sequence_tt | −4 … +4°, 1 | −0.05 … +0.24°; 1 | met |
| inj_gate_22, inj_gate_25: mixer gate swing at 22.0 and 25.0 GHz, slow_hot | ≥ 445, ≥ 355 mV | 627, 503 mV | met |
| quad_skew: 1 % I/Q inductance, 10 fF on ip | −4 … +4° | 30.7° (tt), 19.2 … 35.0° over the corners | **missed** |
| planted faults split_tail (schematic and layout), tied_select, swapped_therm (RTL), inj_coupling (injection MIMs) | caught | split_tail by lock_tt (69°), tied_select by seq_235 (0), swapped_therm by ctrl_bench (8 mismatches), inj_coupling by inj_gate_22 (223 mV) | met |

The model's ranges (input GHz) and the band that locks each grid input 22.0 … 25.0 GHz on
transistors (lockgrid), from the same run:

| corner | band 0 | band 1 | band 2 | band 3 | grid inputs' bands |
|---|---|---|---|---|---|
| tt | 21.76–23.41 | 22.39–24.15 | 23.26–25.05 | 24.17–25.83 | 0, 0, 1, 1, 2, 2, 3 |
| slow_hot | 21.59–22.83 | 22.32–23.67 | 23.28–24.65 | 24.22–25.52 | 0, 1, 1, 1, 2, 2, 3 |
| fast_cold | 21.55–23.97 | 21.89–24.63 | 22.20–25.43 | 22.22–26.12 | 0, 0, 1, 1, 2, 2, 3 |
| slow_cold | 21.27–23.28 | 21.86–24.04 | 22.55–24.98 | 23.38–25.83 | 0, 1, 1, 1, 2, 2, 3 |

## 5. The divide-by-four variant's runs

The divide-by-four variant (signoff/addivq4.toml, its own configuration, kind models, no
locked rows): its core bench (meas/d4core.py) runs band 1 of addivq4_core on the real bias
block and injection amplifier, from the specification's 2 × 50 Ω source at 200 mV, and
counts a point as locked only with Q − I within 10° of ±90°. Its two rows hold the floor of
eight bands, about 0.7 GHz of input a band at slow_hot (design review D17). Figures from
the development runs of doc/failures.md, 21 (runs A, B and C there), and at slow_hot for
the two rows from the variant's sign-off in the same CI run (after the bias change of
doc/failures.md, 24 and with 12 ns free-running runs; its rows 5 minutes); `make d4core`
runs all four mechanisms at tt and slow_hot:

| mechanism (core bench, band 1) | range in quadrature at tt, input GHz | at slow_hot | row | status |
|---|---|---|---|---|
| direct: 12 µm PMOS switches across the tanks | 0.075 | 0.025 (0.05 before the bias change) | d4_inj_direct (≥ 0.7 at slow_hot) | **missed** |
| direct: 24 µm switches | none found in three tries, which the bench now prints as nan (0.025 in an earlier run) | 0.025 | — | missed |
| into cs: 48 µm NMOS on gp (the core as drawn up) | none: it locks with I and Q at −180° | one point at −95° (−118° before the bias change) | d4_inj_cs (≥ 0.7 at slow_hot) | **missed** |
| into cs: 16 µm | none: it locks at −118° | 0.05 | — | missed |

## 6. The state of each part at commit 95d34e5

The state of each part, with its source:

- Drawn: the core, clean in DRC and matched in LVS, its extraction in every transistor row
  (doc/floorplan.md, 5). The bank units and the fixed tank MIM were set on the extraction
  for equal overlaps of the model's ranges at slow_hot (doc/failures.md, 19); the Q tank's
  fixed MIM carries a 0.22 fF trim for the drawn core's I/Q capacitance (18).
- The model: Adler's relation in the specification's form, its parameters (f0, Q, H0, η)
  from block benches on the sign-off's netlists at each corner, nothing fitted to lock
  edges. Its ranges are 7–11 % wider than the transistors' (doc/failures.md, 20); edge_match
  holds with 17 MHz to spare, and the plan's 75 MHz target is missed (edge_target). The
  transistors' ranges sit 78 MHz below 2·f0 at tt: the LO's mean load lowers the swing and
  the frequency with it, and the injection path's slope moves the centre (doc/failures.md,
  20.1).
- The control logic: RTL, an exhaustive Icarus bench with a power-up test, and the stock
  OpenROAD flow for ihp-sg13g2 with port-to-port budgets; its routed netlist, written to
  SPICE by Yosys, is the circuit's addivq_ctrl (signoff's rebuilt check compares it).
- Missed (signoff/pending, each with its figure and attempts): quad_skew, the plan's
  quadrature budget and design review D15's target (quad_target: quad_phase passes its 30
  draws at σ 1.27°, but 100 samples of seed 7 read σ 1.785°, at which the row passes in
  0.9 % of draws; the best of three attempts read 1.337° on the same seeds, not built into
  the design; doc/failures.md, 25), the plan's model budget (edge_target), the stretch rows; at tt,
  slow_hot and fast_cold both kicks of quadkick leave the core in one sequence, so the row
  sequence sees both starts only at slow_cold (seq_starts).
- The bias chain: the pin diode and master 1's bottom at nine unit areas, the pin's copies
  at 1.2 µm, the vbn booster's threshold at 0.75: the power's σ over the 30 samples halved
  (0.81 → 0.45 mW) and its median moved from 0.66 to 0.06 mW over nominal
  (doc/failures.md, 24). The tails reach their current about 3 ns later at slow_hot (the
  variant's core bench: its core starts near 6–7 ns, was 3–4).
- The divide-by-four variant (the specification's later work): its core and core bench
  only. A 4f pump reaches f only through the pairs' or the switch's nonlinearity: η is
  bounded near 0.13 even for an ideal pulsed tail, where the floor needs about 0.20, and a
  strong 4f current into cs pulls I and Q toward antiphase (doc/failures.md, 21). Its rows
  d4_lock_tt … d4_startup, its top level and its planted fault are not built; the choice of
  its injection is listed for the specification's owner (signoff/pending, d4_injection).
- Departure from the specification: the injection pair carries inductive peaking besides
  its rppd loads (doc/failures.md, 4 and 4.1); it stands in signoff/pending for the
  specification's owner.

## 7. CI time of the design with quadrature margin and trim (issue 17)

`.ci/run` on a clean clone of commit 3f4924e with an empty HOME (2026-12-22): **80.5 minutes
on 8 cores, 488 CPU-minutes**, not green. pytest 116 passed; the drawn core's sign-off
SIGNOFF PASS in 1 min 23 s; the divider's SIGNOFF FAIL in 78 min 7 s (the stability
bench's core instance one port short, and the edge search past signoff's 30 minutes); the
variant not reached. A second `.ci/run`, of commit 6c374a0, overlapped the first one's last
20 minutes and was stopped; its times are not figures.

Both limits of the work are missed: 60 minutes on 8 cores and 200 CPU-minutes. Cause,
measured: a 3 ns op235 deck of that commit runs in 30 s of CPU, 11 s with addivq_ctrl's
cells replaced by resistors to their static levels, 29 s with the trim switches removed
(ngspice alone, tt, development runs of 2026-12-22). The control logic grew from 17 cells to
62 with the trim codes, and every transistor of every cell is evaluated at every 1 ps step
of every run: each run of the whole divider is 2.7 times slower. The flow with
DONT_BUFFER_PORTS set gave 46 cells (development flow run, not kept): about a sixth of
the cost, not the cure. The new rows add 63 runs (trim 21, trimres 40,
seqforce 2). Next: a lighter netlist of the static logic from the flow (fewer buffers, or
the bank and trim lines' loads taken by the core's own drivers), and the edge search's
serial bisection, as issue 17, section 5 names it. A two-core machine would not
finish within CI's 120 minutes at this CPU time (signoff/pending, ci_time).

## 8. CI time with band 0 placed lower (issue 26)

`.ci/run` on a clean clone of commit a95e2a7 with an empty HOME (2026-12-23): **69.3
minutes on 8 cores, 469 CPU-minutes**, green. pytest 130 passed; the drawn core's sign-off
SIGNOFF PASS in 58 s; the divider's SIGNOFF OPEN in 61 min 54 s (38 of 39 rows met,
quad_skew pending; the five planted faults caught); the variant's SIGNOFF OPEN in 5 min
29 s. The row lock_grid_ff_hot added two lockgrid runs at the fast corner. Both limits
stay missed (signoff/pending, ci_time). doc/datasheet.md was generated from this run's
build/signoff/ in the clone: `python3 doc/datasheet.py BUILD/signoff --commit a95e2a7
--core-commit a95e2a7 --d4-commit a95e2a7`, BUILD the clone's build folder.

