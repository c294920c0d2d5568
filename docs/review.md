# Review table

One row for each finding of the plan's design review ("addivq — design review of the plan",
D0–D9), and one for each case of the second review of the plan: the run or test that
shows it and its latest result. "tt" and the other corner names are the specification's
corners. Results name their run: `signoff sim signoff/addivq.toml BENCH --corner C` on
2026-12-20 (first cut, schematic netlists), unless the row says otherwise. The last full
sign-off run is summarised in README.md.

| finding | shown by | latest result |
|---|---|---|
| D0 — the mixer ring alone gives no quadrature | lockgrid.worst_quad_err_deg at every corner (row quad_grid); op235.phase_err_deg; the planted fault split_tail (row quad_kick_tt) | tt: 0.098° over the seven grid inputs, op235 −0.08°. slow_hot: 77° (23.0 GHz locks in band 1 with I and Q 167° apart): pending. The common node alone did not hold 90° until the tank's fixed capacitance was made single-ended and the 2f resonator added (docs/failures.md, 2 and 3). |
| D1 — band plan gaps at the corners | model rows range_width, range_overlap (model not built); lockgrid.locked_points at every corner | tt: 7 of 7. slow_hot: 6 of 7 (22.0 GHz locks in no band). The model is not built: pending. |
| D2 — the injection pair cannot reach the planned η | injection block bench (gp/gn swing); the model's injection-path and mixer benches (not built) | gp/gn 0.29–0.41 V peak over 22–25 GHz at every corner after inductive peaking (docs/failures.md, 4); with the resistive load alone 53–66 mV. η itself waits for the model's benches: pending. |
| D3 — the I/Q sequence is a coin toss | quadkick.sequence_match (rows sequence, sequence_tt); op235.sequence (seq_235, seq_235_mc); lockgrid.sequence_ok (seq_grid); the planted fault tied_select | tt: the kick into ip leaves the core at Δ = −90°, the kick into qp at +90°; the delivered sequence is Q lagging I after both and after the band change 1→2→1 (sequence_match 1). lockgrid at tt and slow_hot: every locked input delivers Q lagging I. |
| D4 — small-signal model parameters miss the edges | edges.edge_err_mhz at tt (row edge_match) | The model is not built; edges prints the transistor edges and nan for the model: pending. |
| D5 — the benches could measure the wrong range | edges.pos_235 (where 23.5 GHz falls in band 1) | see README.md (edges at tt). |
| D6 — quadrature rests on one term never checked at the corners | lockgrid.worst_quad_err_deg at every corner; quadkick.skew_phase_err_deg (row quad_skew); op235 mismatch samples | The skew run (1 % I/Q inductance, 10 fF on ip) does not lock at tt: I and Q drift apart at about 34°/ns. Core bench: 0.5 % inductance mismatch alone gives 9–14° of quadrature error. The 2f coupling through the common node is too weak against I/Q tank mismatch: pending (docs/failures.md, 8). |
| D7 — start-up gain against the common node, tail headroom | lockgrid at slow_hot and slow_cold | slow_hot: 6 of 7 and 81 mV at 23.0 GHz (see D0, D1): pending. |
| D8 — failed runs and samples can read as data | tests/test_meas.py (truncated raw file, raw file short of its stop time, unlocked beat, dead output, failed ngspice runs); tests/test_benches.py (lockgrid and edges exit non-zero and print nan when ngspice fails; op235's post on a truncated raw file) | all pass (pytest, 2026-12-20). |
| D9 — the buffer swing budget was thin | lockgrid.min_swing_mv at every corner (row swing) | tt: 351 mV (limit 250). Buffer block bench: 324–404 mV with 0.3 V a side over 10.8–12.8 GHz at every corner. slow_hot whole divider: 81 mV at its point that locks without quadrature: pending. |

## Second review of the plan

Two cases from reading the plan and the specification; each held for the plan as written.

1. **An input that locks with I and Q in line still passes.** lock_grid and swing count a
   point that locks with I and Q in phase, and the plan gave lockgrid's quadrature figure no
   limit. Now the project row quad_grid bounds lockgrid.worst_quad_err_deg to 4° at every
   corner. The case did arise: at slow_hot 23.0 GHz locks in band 1 with I and Q 167° apart,
   and quad_grid reads 77° there (lockgrid, slow_hot).
2. **A wrong delivered sequence passes every row, and judged runs try one start.**
   phase_err_deg reads 0 for +90° and −90° alike, and op235 and lockgrid always kick ip. Now
   op235 and lockgrid print the delivered sequence (rows seq_235 at every corner, seq_235_mc
   over the 30 mismatch samples, seq_grid at every corner), and quadkick, which starts from
   both kicks and a band change, has rows at every corner on sequence_match and on both
   phase errors (sequence, quad_kick_ip, quad_kick_qp). The measurement also reads Δ = 0 as a
   −90° error, never 0 (tests/test_meas.py).
