# addivq — quadrature divide-by-two injection-locked frequency divider, IHP SG13G2

addivq divides a differential LO of 22–25 GHz by two and delivers four differential
outputs at 11–12.5 GHz in quadrature: I and Q for the receive mixers (RX) and I and Q for
the transmit mixers (TX), with RX-Q (and TX-Q) lagging I by 90°. Four switched ranges cover
the input band. It is a mixer-loop quadrature ILFD: two NMOS cross-coupled LC oscillators
on one common source node, coupled by a loop of four PMOS mixers whose gates carry the 2f
injection, on sg13_lv devices, hand-written SPICE for ngspice. The tank inductors are
lumped models (Q = 10) outside the core. This is the first cut: it divides and locks at the
typical corner; the other corners, mismatch, the drawn core and the model are open (see
"Status" and signoff/pending).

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

RESULTS-TABLE

## Status

RESULTS-STATUS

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

RESULTS-TIME

## Files

- `ip/` the blocks; `benches/` the ngspice decks (op235, quadkick) and the shared fixture
  `addivq_tb.inc`; `meas/` the measurement library and the bench scripts (posts of op235
  and quadkick, command benches lockgrid and edges).
- `signoff/addivq.toml` the configuration (it includes the locked
  `signoff/addivq.limits.toml`), `signoff/pending` what is not met or not built.
- `tests/` pytest; `tests/cases/` inputs the project writes (test decks, the planted
  faults' patches in `tests/cases/faults/`).
- `docs/failures.md` each design failure met, with cause and fix; `docs/review.md` the
  review table (design review D0–D9 and the second review's cases).
