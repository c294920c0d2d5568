# Review table

One row for each finding of the plan's design review ("addivq — design review of the plan",
D0–D9), and one for each case of the second review of the plan: the run or test that
shows it and its latest result. "tt" and the other corner names are the specification's
corners. Unless a row says otherwise, results are from the sign-off run of README.md ("Results":
`signoff run signoff/addivq.toml` through `.ci/run` on a clean clone of commit b30f938,
2026-12-20, schematic netlists).

| finding | shown by | latest result |
|---|---|---|
| D0 — the mixer ring alone gives no quadrature | lockgrid.worst_quad_err_deg at every corner (row quad_grid); op235.phase_err_deg; the planted fault split_tail (row quad_kick_tt) | worst over the locked grid: tt 0.08°, slow_hot 2.0°, fast_cold 0.19°, slow_cold 0.11°; op235 at tt −0.07°; split_tail caught. The common node alone did not hold 90° until the tanks' fixed capacitance was made single-ended and the 2f resonator added (docs/failures.md, 2 and 3). |
| D1 — band plan gaps at the corners | model rows range_width, range_overlap (model not built); lockgrid.locked_points at every corner | 7 of 7 at every corner (slow_hot after the mixer bias change, docs/failures.md, 9). The model is not built: pending. |
| D2 — the injection pair cannot reach the planned η | injection block bench (gp/gn swing); the model's injection-path and mixer benches (not built) | gp/gn 0.29–0.41 V peak over 22–25 GHz at every corner after inductive peaking (injection block bench; docs/failures.md, 4); with the resistive load alone 53–66 mV. η itself waits for the model's benches: pending. |
| D3 — the I/Q sequence is a coin toss | quadkick.sequence_match (rows sequence, sequence_tt); op235.sequence (seq_235, seq_235_mc); lockgrid.sequence_ok (seq_grid); the planted fault tied_select | at every corner the kick into ip and the kick into qp leave the core in opposite sequences (Δ = ∓90°) and the delivered sequence is Q lagging I after both and after the band change and back (sequence_match 1); every locked grid input and all 30 op235 samples deliver Q lagging I; tied_select caught. |
| D4 — small-signal model parameters miss the edges | edges.edge_err_mhz at tt (row edge_match) | the model is not built; edges prints band 1's transistor edges, 22.15 and 23.83 GHz at tt, and nan for the model: pending. |
| D5 — the benches could measure the wrong range | edges.pos_235 (where 23.5 GHz falls in band 1) | 0.80 at tt: 23.5 GHz lies in band 1, 330 MHz inside its upper edge. At slow_hot and slow_cold 23.5 GHz locks in band 2 (lockgrid); quadkick takes the band that holds it at each corner. |
| D6 — quadrature rests on one term never checked at the corners | lockgrid.worst_quad_err_deg at every corner; quadkick.skew_phase_err_deg (row quad_skew); op235 mismatch samples (row quad_phase) | grid: at most 2.0° (slow_hot). Mismatch: mean ± 3σ −10.1 … +12.7° (σ 3.8°) at tt; the skew run does not lock at any corner. The 2f coupling through the common node is too weak against I/Q tank mismatch: pending (docs/failures.md, 8). |
| D7 — start-up gain against the common node, tail headroom | lockgrid at slow_hot and slow_cold | both 7 of 7 with at least 265 mV; band 0 does not oscillate at slow_hot (no grid input needs it there): pending (docs/failures.md, 10). |
| D8 — failed runs and samples can read as data | tests/test_meas.py (truncated raw file, raw file short of its stop time, unlocked beat, dead output, failed ngspice runs); tests/test_benches.py (lockgrid, edges and quadkick exit non-zero and print nan when ngspice fails; op235's post on a truncated raw file) | 34 passed (pytest, same run). |
| D9 — the buffer swing budget was thin | lockgrid.min_swing_mv at every corner (row swing) | tt 366, slow_hot 332, fast_cold 331, slow_cold 265 mV (limit 250). Buffer block bench: 324–404 mV with 0.3 V a side over 10.8–12.8 GHz at every corner. |

## Second review of the plan

Two cases from reading the plan and the specification; each held for the plan as written.

1. **An input that locks with I and Q in line still passes.** lock_grid and swing count a
   point that locks with I and Q in phase, and the plan gave lockgrid's quadrature figure no
   limit. Now the project row quad_grid bounds lockgrid.worst_quad_err_deg to 4° at every
   corner. The case did arise: at slow_hot 23.0 GHz locked in band 1 with I and Q 167° apart,
   and quad_grid read 77° there (first sign-off run, commit 7f40741; fixed by the mixer
   bias, docs/failures.md, 9; now 2.0°).
2. **A wrong delivered sequence passes every row, and judged runs try one start.**
   phase_err_deg reads 0 for +90° and −90° alike, and op235 and lockgrid always kick ip. Now
   op235 and lockgrid print the delivered sequence (rows seq_235 at every corner, seq_235_mc
   over the 30 mismatch samples, seq_grid at every corner), and quadkick, which starts from
   both kicks and a band change, has rows at every corner on sequence_match and on both
   phase errors (sequence, quad_kick_ip, quad_kick_qp). The measurement also reads Δ = 0 as a
   −90° error, never 0 (tests/test_meas.py).
