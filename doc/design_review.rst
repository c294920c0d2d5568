=======================
addivq — review table
=======================

One row for each finding of the design review (D0–D9 on the plan, D10–D14 on the revision
after the first cut, D15–D19 on the revision after the drawn core, D20–D24 on the plan beyond the specification, D25 on a crossing of the specification's ranges) and one for each case of the project's second review of the plan (R1,
R2). Severity is the effect of the failing case on a binding row of the specification:
*high*, a binding row fails or cannot be judged; *medium*, a binding row passes a faulty
divider or loses its margin; *low*, no binding row is touched. Unless a row says otherwise,
results are from the sign-off run of README.md, section 2 (the drawn core's extraction,
the other blocks on their schematics with estimated wire loads); the figures of the
failing cases are the reviewers' hand estimates. Corner names are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 12 22 8 22 18 18

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - latest result
   * - D0 — the mixer ring alone gives no quadrature
     - reciprocal mixers cancel the linear I–Q coupling; I and Q lock at 0° or 180°
     - high: quad_phase
     - both pairs on one common source node with a 2f resonator; the tanks' fixed
       capacitance single-ended (doc/failures.md, 2 and 3)
     - lockgrid.worst_quad_err_deg at every corner (row quad_grid); op235.phase_err_deg;
       the planted fault split_tail
     - worst over the locked grid tt 0.23°, slow_hot 0.16°, fast_cold 0.22°, slow_cold 0.12°; op235 at tt +0.04°; split_tail, planted in the schematic and the layout and aimed at lock_tt, caught
   * - D1 — band plan gaps at the corners
     - 24.0 GHz locks in no range at slow_hot with 1.2 GHz steps and a 1.1 GHz width floor
     - high: lock_grid, range_width, range_overlap
     - graded bank units, centres 21.7/22.95/24.2/25.5 GHz, width ≥ 1.5 GHz and overlaps
       ≥ 0.2 GHz at every corner; on the drawn core the units were sized for equal overlaps
       of the model's ranges at slow_hot instead (doc/failures.md, 19)
     - model rows range_width, range_overlap; lockgrid.locked_points at every corner
     - lockgrid 7 of 7 at every corner; the model's narrowest range 1.24 GHz and smallest
       overlap 386 MHz, both at slow_hot (the plan's 1.5 GHz width at every corner is not
       reached there); 22.0 GHz lies 0.41 GHz inside the covered span at slow_hot
   * - D2 — the injection pair cannot reach the planned η
     - 3 mA gives a gain near 1 at 25 GHz: η ≈ 0.25, ranges of 0.5–0.6 GHz
     - high: lock_grid, range_width
     - injection tail 5.5 mA, gate load ≤ 50 fF a side; inductive peaking
       (doc/failures.md, 4)
     - injection block bench (gp/gn swing); the model's injection-path and mixer benches
     - gp − gn 0.42–0.72 V peak over the bands and corners, lowest in band 3 (the model's
       mixer runs); η from the model's
       benches 0.37–0.40 at slow_hot, 0.46–0.50 at tt, up to 0.66 at fast_cold: the plan's
       η ≥ 0.55 at slow_hot is not reached, the ranges still 1.24 GHz or wider there; with
       the resistive load alone 53–66 mV (injection block bench)
   * - D3 — the I/Q sequence is a coin toss
     - power-up, a band change or a gap in the LO re-locks at +90° or −90°; the receiver
       takes the image
     - medium: phase_err_deg reads 0 for both sequences
     - addivq_seq samples the core's Q with I and sets the Q buffers' polarity
     - quadkick.sequence_match (rows sequence, sequence_tt); op235.sequence (seq_235,
       seq_235_mc); lockgrid.sequence_ok (seq_grid); the planted fault tied_select
     - the delivered Q lags I after both kicks and the band change (sequence_match 1 at
       every corner), at every locked grid input and in all 30 op235 samples, all of which
       start the core reversed; the two kicks leave the core in opposite sequences at tt,
       fast_cold and slow_cold, in one at slow_hot (pending: seq_starts); tied_select,
       caught by seq_235_mc in the CI run of commit 6bce3ba, is aimed at seq_235 and caught
       there (doc/failures.md, 18)
   * - D4 — small-signal model parameters miss the edges
     - an AC run at the DC point misses the edges by 240–480 MHz against a 150 MHz limit
     - high: edge_match, range_width, range_overlap
     - ω0 and I_osc from a free-running transient of the loaded core, H0 and Q from an AC
       run of the loaded tank, η = I_inj/I_osc; nothing fitted to lock edges
     - edges.edge_err_mhz at tt (row edge_match)
     - edge_err_mhz 146 at tt (transistors 22.533–24.063 GHz, model 22.388–24.152 GHz):
       met, the plan's 75 MHz missed (pending: edge_target); the specification's form of
       Adler's relation draws the ranges 7–11 % wide here (doc/failures.md, 20)
   * - D5 — the benches could measure the wrong range
     - with unequal steps 23.5 GHz lay nearer band 2's centre while the benches fixed band 1
     - medium: op235 and edges figures taken in another range than the specification's
     - band 1's designed centre (22.95 GHz) lies nearest 23.5 GHz; edges prints pos_235
     - edges.pos_235
     - 0.63 at tt (band 1 22.533–24.063 GHz); 23.5 GHz locks in band 1 at every corner (lockgrid)
   * - D6 — quadrature rests on one term never checked at the corners
     - the 2f restoring force falls with the node's capacitance and with swing; a point may
       lock at 0° or 180° and still count as locked
     - high: quad_phase
     - a node impedance budget (D0); a quadrature budget of 3°; a skew run with 1 % I/Q
       inductance mismatch and 10 fF of routing asymmetry
     - lockgrid.worst_quad_err_deg at every corner; quadkick.skew_phase_err_deg (row
       quad_skew); op235 mismatch samples (row quad_phase)
     - grid: at most 0.23° (tt); mismatch: mean ± 3σ −5.16 … +5.07° (σ 1.71°) at tt
       on the extracted core, −3.99 … +3.66° (σ 1.28°) on the schematic (first cut −10.1 …
       +12.7°): pending (quad_phase); the skew run locks at every corner with 18.6–34.6° of
       error: pending (quad_skew) (doc/failures.md, 8, 11 and 18)
   * - D7 — start-up gain against the common node, tail headroom
     - loop gain 2 at slow_hot in band 0 needs devices whose capacitance cuts the common
       node's impedance; a cascoded tail has no room at slow_cold
     - high: lock_grid at slow_hot and slow_cold
     - a single-device core tail, the 2f resonator, start-up loop gain ≥ 2 at slow_hot in
       every band
     - lockgrid at slow_hot and slow_cold
     - lockgrid 7 of 7 at slow_hot and slow_cold; startup: every band starts at every
       corner, at least 698 mV (band 0, slow_cold; 721 mV at slow_hot) (doc/failures.md, 10)
   * - D8 — failed runs and samples can read as data
     - a run cut short by 'timestep too small' reads as unlocked; a dropped sample leaves
       the 3σ tail out; min_swing over no lock prints 0
     - high: every row
     - locked / unlocked / error per run; an error prints nan and exits non-zero; an
       amplitude floor in the lock test
     - tests/test_meas.py (truncated raw file, raw file short of its stop time, unlocked
       beat, dead output, failed ngspice runs); tests/test_benches.py (the command benches
       exit non-zero and print nan when ngspice fails; op235's post on a truncated raw file)
     - 77 passed (pytest), with the stability post failing on an amplifier that does not
       answer the kick, and the model, ctrl and flow benches printing nan on a failed run
   * - D9 — the buffer swing budget was thin
     - a 15 GHz pole with 65 fF allows about 258 mV at fast_cold against 250
     - medium: swing margin
     - load 200–300 Ω, about 2 mA a buffer, ≥ 280 mV at every corner as the target
     - lockgrid.min_swing_mv at every corner (row swing); buffer block bench
     - tt 353, slow_hot 333, fast_cold 346, slow_cold 350 mV (limit 250, target 280)
   * - D10 — a resistive injection pair does not fit the power limit
     - a 60 Ω load on the mixer gates takes 5–6.7 mA a side: 29.5–33.5 mW against 26
     - high: power
     - none needed: the peaked amplifier stays, listed as inj_topology; a resistive attempt
       only if the mixers' gate load halves (doc/failures.md, 4.1)
     - op235.power_mw; the injection block bench at slow_cold for any resistive attempt
     - 25.1 mW at tt with the peaked amplifier (op235); no resistive attempt: the
       mixers' gate load did not halve
   * - D11 — stiffness alone cannot bring quadrature within the limit
     - device mismatch acts as an I/Q skew of σx = 0.13–0.19 %; even at 1.0° per 0.1 % the
       bound is 4.2–6.4°
     - high: quad_phase
     - S·σx ≤ 0.9° with \|mean\| ≤ 0.3°: more stiffness and less minimum-length gate width
       on the tank nodes, or devices as several instances
     - S at 0.1 % skew; the ranking by mismatch group with mm_ok = 0; op235 with 30 samples
     - S 1.6° for 0.1 % in the first cut, 0.5° with 32 µm pairs; ranking: pairs 2.79°,
       mixers 2.08°, buffers 0.91°, the rest under 0.6° (doc/failures.md, 11); op235 with
       30 samples: −3.99 … +3.66° (σ 1.28°) on the schematic, −5.16 … +5.07° (σ 1.71°) on
       the extracted core: pending (quad_phase)
   * - D12 — wire loads move 23.5 GHz out of band 1
     - 20 fF a node lowers the bands by 2.3–2.9 %: op235 loses lock and edges its bracket;
       5 fF on each output cuts slow_cold's swing to about 252 mV
     - high: quad_phase, iq_amplitude, edge_match, swing
     - retune the fixed tank MIM after every load change (centres at tt within ±0.5 % of
       the plan); a project row bounds edges.pos_235 to 0.2–0.8 at tt; buffers for
       ≥ 280 mV at every corner
     - op235, edges and lockgrid at slow_cold with the wire loads, and on the extracted core
     - retuned with the wire loads (doc/failures.md, 14 and 16) and again on the extracted
       core (18), then set for the model's overlaps at slow_hot (19): pos_235 0.63 at tt
       (band 1 22.533–24.063 GHz); 23.5 GHz in band 1 at every corner (lockgrid); slow_cold
       swing 350 mV
   * - D13 — the logic rows cannot judge a decoder with no clock and no reset
     - addivq_ctrl is combinational: OpenSTA finds no constrained path, and a reset test
       passes by construction
     - low: no binding row (the control logic's own rows)
     - set_max_delay and set_min_delay from a stated need and the real loads; nan when
       fewer endpoints are constrained than outputs; a planted logic fault
     - the ctrl and flow benches; with the constraints removed they must print nan
     - ctrl: 0 failures, 0 unknown outputs; flow: slack 0.365 ns (slow), 0.234 ns (fast),
       0 routing violations, 8 of 8 outputs constrained; with the budgets removed the
       flow's timing prints nan (tests/test_ctrl.py); the planted fault swapped_therm
       (t1 and t0 swapped in the RTL) caught by ctrl_bench
   * - D14 — inj_stability as first written measures bias settling, not ringing
     - gp and gn settle through 2.7 kΩ into about 280 fF (τ ≈ 0.76 ns): a 20 fC kick
       leaves 5.1 mV (tt) and 6.2 mV (wcs) after 2 ns with no oscillation at all
     - medium: a ringing amplifier would pass and move every lock figure
     - kick the input gate node; the figure is the peak of gp − gn in the 15–30 GHz band
     - the stability bench at every corner; a development run of the over-neutralised
       version (4.4 µm MIMs), which must fail it
     - inj_ring_mv at most 7.4e-6 mV, bias_overshoot_pct 2.1 / 3.1 / 2.0 / 6.5 % (tt, slow_hot, fast_cold, slow_cold); the over-neutralised amplifier reads 362 and 401 mV at slow_hot and
       slow_cold (fails), 0.45 mV at tt (doc/failures.md, 15)
   * - D15 — a 1.2° target still lets the fixed draw fail by chance
     - σ from 30 samples is uncertain by about 13 %: with σ = 1.2° and a mean of 0–0.3°,
       mean ± 3σ of 30 draws exceeds 4° in 29–41 % of tallies
     - high: quad_phase
     - the target becomes σ ≤ 1.0° and \|mean\| ≤ 0.3° over 100 samples of another seed,
       with the 30-sample row's pass probability beside it
     - op235 at tt, 100 samples of another seed (a make target), then the sign-off's 30
     - run, missed: `make quad100` (seed 7) reads σ 1.785° and mean +0.276° (mean ± 3σ
       −5.08 … +5.63°), at which the 30-sample row passes in 0.9 % of draws; the sign-off's
       30 draws read σ 1.27° and pass. Three attempts read σ 1.337, 1.471 and 1.442° on the same
       seeds
       (doc/failures.md, 25); the target stays open in signoff/pending (quad_target)
   * - D16 — a device's equivalent skew read from the coupled core's frequency is halved
     - I and Q run at one frequency, so a device step shows about half its tank's shift;
       a sensitivity taken at one step size does not carry over
     - medium: the ranking that chooses the quadrature fix
     - equivalent skew by nulling in the locked op235 (±0.05 and ±0.1 % runs), against the
       device's capacitance change; S at ±0.05, ±0.1 and ±0.2 %
     - op235 at tt, no samples, over a grid of device steps and skews
     - run (quadsens, doc/failures.md, 25): S 1.20° per 0.1 % at 23.5 GHz, linear from
       ±0.05 to ±0.2 % on either tank, 0.75–1.43° over band 1; nulling gives a pair
       device's +5 mV as +0.0092 % of I-tank inductance, the change over S; the pairs'
       length and the mixers act as the capacitance they move, the pairs' threshold does
       not (−0.11° measured against −0.014° from its capacitance); eight draws of every
       core device add linearly (slope 1.01)
   * - D17 — a switch across the tank pumped at 4f injects little at f
     - only the switch's nonlinearity leaves a term at f: ranges of 0.05–0.2 GHz of input
       against the 0.7 GHz a band that eight bands need at slow_hot
     - high: the variant's d4_lock_grid
     - the variant's first figure is its mechanism's: the core bench, direct injection at
       two switch widths and injection into cs, at tt and slow_hot
     - meas/d4core.py (`make d4core`); rows d4_inj_direct and d4_inj_cs of
       signoff/addivq4.toml at slow_hot
     - the case arose: direct injection 0.075 GHz at tt and 0.05 at slow_hot (12 µm),
       0.025 (24 µm); into cs 0.05 GHz at slow_hot (16 µm) and no lock in quadrature with
       48 µm; both rows missed and pending, the variant stopped at its core bench
       (doc/failures.md, 21)
   * - D18 — the buffers at 1.0 mA cannot give 250 mV
     - 261 Ω (238 Ω at bcs) at 1.0 mA gives at most 238 mV at fast_cold
     - high: the variant's d4_swing
     - the variant keeps the unchanged buffers at 1.8 mA
     - the variant's lock grid at fast_cold and slow_hot, min_swing_mv
     - not run: the variant stops at its core bench (D17; doc/failures.md, 21); the core
       bench carries the four buffers at 1.8 mA
   * - D19 — the variant's rows in the divider's configuration take CI past 60 minutes
     - the divider's rows take 39 of CI's 48 minutes; the variant would add about 106
       CPU-minutes, so about 68 minutes, and a two-core machine could not finish in 120
     - medium: CI does not land
     - the variant's own configuration signoff/addivq4.toml and run in CI; `.ci/run`
       prints its wall and CPU time; the benches cut to the shortest run that judges them
     - `.ci/run` on a clean clone with an empty HOME, timed
     - `.ci/run` on a clean clone of commit 15ae99d with an empty HOME: green in 42.6
       minutes on 8 cores, 268 CPU-minutes (the variant's sign-off 7 minutes of it); the
       200 CPU-minute aim is not reached: the edge search (about 43 CPU-minutes) and
       op235's 31 runs lead
   * - D20 — every step redraws quad_phase's 30 samples at a σ where it passes about 3 times in 10
     - the shunts, the new tail and the trim units change the instance list, so every later
       mismatch draw changes; at σ 1.34° a fresh 30-sample draw passes ±4° about 30 % of the time
     - medium: quad_phase passes or misses on the draw, not the design
     - every core change lands with quad100 (code 0) rerun and the 30-sample row's pass
       probability beside it; the design is judged by the 100 samples
     - `make quad100` (doc/quad100.txt, meas/quadstat.py)
     - `make quad100` on the built design (doc/quad100.txt): mean −0.33°, σ 1.346°, mean ± 3σ
       −4.36 … +3.71°, yield 99.6 %, the 30-sample row passes in 27.5 % of draws (before the
       redesign σ 1.785°, 1.0 %); the sign-off's draw reads σ 1.23° (doc/failures.md, 26.7)
   * - D21 — sign and three bits cannot give both the span and the step; the varactor sees 1.71 V
     - seven steps of 0.45° span 3.1°; a 0.15 fF unit is a thirteenth of the smallest MIM; a
       MOS varactor with a 0 V bit sees 1.71 V at fast_cold
     - low: no binding row (the trim is beyond the specification)
     - sign and four bits; units behind a MIM (m from the node to a, a to vss, a switch on a),
       so no gate sits on the tank; bit k scales every area by 2^k; the fixed load counted in
       the band retune (doc/failures.md, 26)
     - rows trim_span_pos, trim_span_neg (every corner, home band), trim_step, trim_monotone
       (tt); device voltages at fast_cold in band 3 (doc/corners.md, 3.1)
     - development runs of the trim bench on the design of README.md: steps 0.417–0.509°,
       monotone, span +7.11/−7.08° at tt, ±9.58° at slow_hot and ±7.95° at slow_cold (band 2),
       ±8.62° at fast_cold; slow_cold's slope in band 1 was 0.71 of tt's (+5.6/−5.25°, deck
       edits), the home band by the nearest-centre rule holds it; the trim switches at most
       1.27 V (doc/corners.md, 3.1)
   * - D22 — the core picks its sequence again at every start, and the mismatch error differs between the two
     - a code found in one start leaves about twice the mixers' term in the other
     - low: no binding row (the trim is beyond the specification)
     - two codes, trim_n and trim_r, applied by addivq_ctrl from the detector's bit; each found
       in its own forced start (the fixture's forced start, doc/failures.md 26.5)
     - trimres: 10 samples of the sign-off's seed at tt, both forced starts, code 0 and the
       code read from the nominal bit weights; rows trim_residual_lo/hi, trim_starts,
       seq_forced; the RTL bench over all 2^13 codes, fault swapped_trim
     - the case arose: the two starts of one sample want codes up to 5 steps apart
       (code_diff_max 5); trimmed −0.95 … +0.91° (mean ± 3σ, σ 0.31°) against −4.76 … +3.75°
       untrimmed (σ 1.42°) (trimres at tt, development run of the design of README.md, with
       the earlier bit weights 0.525–3.976°); one code would not serve both starts
   * - D23 — in power-down, paths beside the tails draw 1.4–30 times the 10 µA
     - the bank units' off levels, the detector's divider, iref's copies, held lines that turn
       on the start-up devices
     - low: no binding row (the modes are beyond the specification)
     - en low forces the bank code, gates the divider, start-up and latch, switches iref to vss
     - standby_ua at every band code and corner
     - not built: the power modes are the plan's next step (architecture, "Beyond the
       specification", step 2)
   * - D24 — the new rows take CI past 60 minutes on 8 cores
     - trim_residual over 30 samples, every code of trim_step and single-mode grids add
       330–390 CPU-minutes
     - medium: CI does not land
     - trim_step from each bit's weight and the end codes; trim_residual over 10 samples;
       `.ci/run` prints each sign-off's wall time and the CPU time
     - `.ci/run` on a clean clone, timed
     - CI_ROW
   * - D25 — ff devices at 85 °C: 22.0 GHz locks in no band
     - band 0 at its highest, injection weakened by heat
     - high: lock_grid
     - band 0's units 57 fF (doc/failures.md, 27)
     - row lock_grid_ff_hot
     - 7 of 7 at 1.14 and 1.26 V
   * - R1 — an input that locks with I and Q in line still passes
     - lock_grid and swing count a point that locks with I and Q in phase; lockgrid's
       quadrature figure had no limit
     - medium: lock_grid and swing pass a divider with no quadrature
     - the project row quad_grid bounds lockgrid.worst_quad_err_deg to 4° at every corner
     - lockgrid at every corner (row quad_grid)
     - the case arose: 77° at slow_hot in the sign-off run of commit 7f40741 (23.0 GHz in
       band 1, I and Q 167° apart); after the mixer bias change (doc/failures.md, 9)
       2.0°
   * - R2 — a wrong delivered sequence passes every row, and judged runs try one start
     - phase_err_deg reads 0 for +90° and −90° alike, and op235 and lockgrid always kick ip
     - medium: every binding row passes the wrong sequence
     - op235 and lockgrid print the delivered sequence; quadkick starts from both kicks and
       a band change; Δ = 0 reads a −90° error, never 0
     - rows seq_235, seq_235_mc, seq_grid, sequence, quad_kick_ip, quad_kick_qp;
       tests/test_meas.py
     - all met: Q lags I at every corner and in all 30 samples; quad_kick_ip and
       quad_kick_qp −0.05 … +0.24°
