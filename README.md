# addivq — quadrature divide-by-two injection-locked frequency divider, IHP SG13G2

addivq divides a differential LO of 22–25 GHz by two and delivers four differential
outputs at 11–12.5 GHz in quadrature: I and Q for the receive mixers (RX) and I and Q for
the transmit mixers (TX), with RX-Q (and TX-Q) lagging I by 90°. Four switched ranges cover
the input band. It is a mixer-loop quadrature ILFD: two NMOS cross-coupled LC oscillators
on one common source node, coupled by a loop of four PMOS mixers whose gates carry the 2f
injection, on sg13_lv devices, hand-written SPICE for ngspice. The tank inductors are
lumped models (Q = 10) outside the core. This is the first cut, on schematic netlists: it
divides and locks at every input of the grid at all four corners; quadrature under
mismatch, the drawn core and the model are open (see "Status" and signoff/pending).

## Block diagram

```
 inp,inn ─► inj ──gp,gn──► ┌──────────────── core (ip/addivq_core.sp) ────────────────┐
 (AC-coupled,  (rppd loads, │ I pair, Q pair: cross-coupled NMOS on one common node cs │
  2 x 50 ohm)   peaking L)  │ 4 PMOS mixers ip→qp→in→qn→ip, gates gp gn gp gn         │
 band1,band0 ─► ctrl ─t,tb─►│ I bank, Q bank: 3 graded thermometer units each         │
        seq ──► ctrl        │ fixed tank MIMs, single-ended; tail on td (2 pF to vss) │
                            └──┬──────┬──────┬──────┬───────────── cs ──┬─────────────┘
 iref ─► bias ─► all tails     ip     in     qp     qn     each: 450 pH (Q=10) to vdd
                               │             │            cs ─ 400 pH ─ td (2f resonator)
                               ├─► buf RX-I, buf TX-I (select tied direct)
                               │             ├─► buf RX-Q, buf TX-Q (select = sel, selb)
                               └──► seq ◄────┘ (samples Q with I, and I with Q) ─► ctrl ─► sel
```

| block | file | what it is |
|---|---|---|
| addivq | ip/addivq.sp | top level: instantiates the blocks |
| addivq_core | ip/addivq_core.sp | pairs, shared tail, mixer loop, band banks (the part to be drawn) |
| addivq_ind | ip/addivq_ind.sp | lumped inductor, series r for Q = 10 at 12 GHz |
| addivq_inj | ip/addivq_inj.sp | injection amplifier: MIM input, NMOS pair on a cascode tail, rppd loads with inductive peaking, MIM output to gp/gn |
| addivq_buf | ip/addivq_buf.sp | CML output buffer, two input pairs on shared rppd loads, polarity select |
| addivq_seq | ip/addivq_seq.sp | sequence detector: two CML latches (I samples Q, Q samples I), low-pass, CMOS bit |
| addivq_bias | ip/addivq_bias.sp | cascode NMOS mirror from iref, fast start-up, vbm (vdd − \|Vtp\|) and vcmi |
| addivq_ctrl | ip/addivq_ctrl.sp | kit standard cells: band code to thermometer, sequence to the Q buffers' select |

## Results

From the sign-off run `signoff run signoff/addivq.toml` (through `.ci/run`) on a clean
clone of commit b30f938 ("Pending list for the first cut"), 2026-12-20: verdict
SIGNOFF OPEN. Every transistor figure is on the schematic netlists (the core is not drawn
yet); the model rows wait for the Verilog-A model.

| row (specification) | limit | result | where | status |
|---|---|---|---|---|
| lock_grid: inputs 22.0 … 25.0 GHz locked | ≥ 7 of 7 | 7 at every corner | tt, slow_hot, fast_cold, slow_cold | met (schematic) |
| range_width, range_overlap (model) | ≥ 0.9 GHz, ≥ 100 MHz | — | model | not built |
| quad_phase: mean ± 3σ, 30 samples | −4 … +4° | −10.1 … +12.7° (σ 3.8°) | tt, mismatch | **missed** |
| iq_amplitude: mean ± 3σ, 30 samples | −0.5 … +0.5 dB | −0.36 … +0.28 dB | tt, mismatch | met (schematic) |
| swing: smallest buffer output peak | ≥ 250 mV | 265 mV (tt 366, slow_hot 332, fast_cold 331) | slow_cold | met (schematic) |
| power | ≤ 26 mW | 24.1 mW | tt | met (schematic) |
| edge_match (model against transistors) | ≤ 150 MHz | transistor edges of band 1: 22.15 and 23.83 GHz; model not built | tt | not built |
| union_lo, union_hi (stretch, model) | ≤ 21.5, ≥ 26.0 GHz | — | model | not built |
| power_stretch (stretch) | ≤ 14 mW | 24.1 mW | tt | missed |

| project row | limit | result | status |
|---|---|---|---|
| locks_235_tt: op235 drift at tt | ≤ 5° | 0.04° | met |
| seq_235, seq_235_mc: delivered Q lags I at 23.5 GHz | 1 | 1 at tt and in all 30 samples | met |
| quad_grid: worst quadrature error over the locked grid | ≤ 4° | 2.0° (slow_hot; tt 0.08°) | met |
| seq_grid: every locked grid input delivers Q lagging I | 1 | 1 at every corner | met |
| sequence: kicks into ip and qp and a band change deliver the same sequence | 1 | 1 at every corner (the core's own Δ was −90° and +90° after the two kicks) | met |
| quad_kick_ip, quad_kick_qp | −4 … +4° | −0.19 … +0.04° | met |
| quad_skew: 1 % I/Q inductance, 10 fF on ip | −4 … +4° | does not lock at any corner | **missed** |
| planted faults split_tail, tied_select | caught | both caught | met |

Band used at each grid input (lockgrid, same run): tt and fast_cold 0, 1, 1, 1, 2, 2, 3;
slow_hot 1, 1, 2, 2, 2, 3, 3; slow_cold 1, 1, 1, 2, 2, 2, 3. 23.5 GHz lies at 0.80 of band
1's range at tt (edges.pos_235).

## Status

- Works: the whole divider divides and locks at 23.5 GHz at tt (drift 0.04°, quadrature
  error −0.07°, imbalance −0.02 dB, 366 mV, 24.1 mW), and every grid input locks, with the
  delivered sequence right, at all four corners.
- Open (signoff/pending): the quadrature under mismatch (quad_phase, quad_skew): the I–Q
  coupling through the common node is too weak against I/Q tank mismatch
  (doc/failures.md, 8); band 0 does not oscillate at slow_hot (doc/failures.md, 10); the
  drawn core and its extraction; the Verilog-A model and its rows; the control RTL and
  flow; the datasheet; the divide-by-four variant.
- Departure from the specification: the injection pair carries inductive peaking besides its
  rppd loads (doc/failures.md, 4); it stands in signoff/pending for the specification's owner.

## How to run

The project needs these tools of the machine: **signoff** (the project's sign-off
command), ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip, and make.
Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending` with its reason.

- Main job, the sign-off of the whole divider: `make signoff`
- Tests (pytest of the measurement library and benches, then the sign-off): `make check`

Both install the Python packages the project imports (numpy, pytest) first. `.ci/run`
runs `make check`, prints `signoff/pending` and fails when a test fails or the sign-off
ends other than PASS or OPEN. While designing, one bench at one corner:
`signoff sim signoff/addivq.toml op235 --corner tt --samples 0`.

One op235 run (whole divider, 16 ns from the supply ramp, 1 ps maximum step) took 75 s on
one core (ngspice 45, tt, 2026-12-20, with other runs sharing the machine); the whole
`.ci/run` took 27 minutes on 8 cores (the same sign-off run).

## Files

- `ip/` the blocks; `benches/` the plain deck op235 and the shared fixture
  `addivq_tb.inc`; `meas/` the measurement library and the bench scripts (op235's post,
  and the command benches lockgrid, quadkick and edges, which write their own decks
  around the same fixture).
- `signoff/addivq.toml` the configuration (it includes the locked
  `signoff/addivq.limits.toml`), `signoff/pending` what is not met or not built.
- `tests/` pytest; `tests/cases/` inputs the project writes (test decks, the planted
  faults' patches in `tests/cases/faults/`).
- `doc/failures.md` each design failure met, with cause and fix; `doc/design_review.rst`
  the review table (design review D0–D14 and the second review's cases).
