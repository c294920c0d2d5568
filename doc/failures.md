# Design failures

Each failure met while building addivq: what failed, its cause, its fix, and the run that
showed it. "Core bench" below is a development deck of the core alone (ip/addivq_core.sp or
its parameterised forerunner) with the four tank inductors, ideal sources on gp/gn
(vbm ± A at f_in) and a 100 µA diode for vbt, started from the supply ramp with a 20 ps
kick into ip and judged over the last 2 ns like the benches. The injection, bias and
buffer "block benches" below are likewise development decks of one block with ideal
sources around it. None of these decks is committed (they live in the untracked build/
folder); the committed benches are op235, lockgrid, quadkick and edges. Dates are 2026-12-20.

## 1. The core oscillated weakly and its input range stayed under ±0.45 GHz

- Failed: pairs of 4 × 10 µm, 4 mA tail, mixers of 8 µm: the core locked at 23.0 GHz only,
  with 0.44 V differential peak (0.22 V a side), and at none of 2f0 ± 0.45 GHz with
  0.2–0.3 V on the gates (core bench, tt, band 1). With vbm at 0.65 V the oscillation died
  (0.03 V).
- Cause: the mixers' mean conduction is a loss on the tanks (2·g0 at each node, about as
  large as the inductor's own loss); a gate bias near threshold with a swing of 0.3 V costs
  as much conductance as it injects, and the small pairs had too little gain to carry it.
- Fix: pairs 16 µm, tail 5 mA, mixers 24 µm with the gates at vbm ≈ vdd − |Vtp|: 0.45 V a
  side and 1.5 GHz input ranges at tt with 0.25 V on the gates (core bench, tt, bands 0–3).

## 2. I and Q locked in phase below the range centre

- Failed: with the fixed tank capacitance as a differential MIM across each tank, the pairs
  locked at Δ = 0° or 180° for inputs below 2f0 and at 90° only above it (core bench, tt,
  band 1: Δ = −179° at 2f0 − 0.75 GHz, −5° at −0.45 GHz, +90° above), with an ideal tail and
  with the 2f resonator at any of 100–900 pH alike.
- Cause: a differential MIM leaves the tanks' common mode at 2f near the inductors'
  resonance with the few femtofarads that are single-ended, a high impedance; the tank nodes
  then carry a large 2f common-mode swing that couples the pairs in phase. The plan's
  behavioural model (analysis/quadrature_model.py) has all its tank capacitance
  single-ended, which is why it did not show this.
- Fix: the fixed tank capacitance single-ended, a MIM from each tank node to vss: Δ = ±90°
  (within 1°) at 2f0 ± 0.45 and ± 0.75 GHz (core bench, tt, band 1).

## 3. Without the 2f resonator quadrature was lost inside the range

- Failed: with cs tied to the tail's drain, Δ ran from +82° to +163° and −173° across the
  locked range of band 1 (core bench, tt, 22.12–23.62 GHz).
- Cause: the common source node carries the pairs' sources and the tail's drain, far over
  the budget's 80 Ω at 2f; the 2f currents of I and Q then need not cancel.
- Fix: the 2f resonator of the plan, 400 pH (addivq_ind) from cs to the tail's drain td,
  with 2 pF of MIM from td to vss: Δ = ±90° (within 3°) over the same range.

## 4. The resistively loaded injection pair reached a quarter of the gate swing

- Failed: 53–66 mV peak on gp and gn over 22–25 GHz at all four corners, where 0.25 V is
  needed (injection block bench, 48 µm pair at 5.5 mA, 140 Ω rppd loads, MIM coupling).
  With 0.1 V on the gates the core's range falls to 0.6 GHz (core bench, tt, band 1).
- Cause: at 25 GHz each drain is about 140 Ω in parallel with 80 fF, the pair's input
  capacitance halves the source's 100 mV, and the output MIM divides again: a gain of 0.55
  where 2.5 is needed. A larger R, W or MIM did not help.
- Fix: inductive peaking with the project's lumped inductor model: 350 pH beside each rppd
  load (the drains sit at vdd in DC) and 450 pH across the pair's gates, with cross-coupled
  MIMs that cancel most of the pair's Cgd: 0.29–0.41 V over 22–25 GHz at every corner
  (injection block bench, real four-mixer load). This departs from the brief's "resistively
  loaded" pair: the rppd loads remain, the inductors are added; signoff/pending lists it for
  the specification's owner.

## 5. The bias lines took 8–20 ns to settle

- Failed: the unit currents were within 1 % only 12–20 ns after a 200 ps supply ramp, with
  +27 % overshoot at fast_cold (bias block bench, 150 units of load).
- Cause: about 2 pF of unit gates on vbn charged by the 100 µA reference alone (a time
  constant near 2.5 ns).
- Fix: a 300 µA three-unit diode for vbn, boosters that act only while a line is more than
  about 2 % short, a follower for vbc: every line within 1 % after 1.7–3.7 ns, overshoot
  below 5 % (bias block bench, four corners).

## 6. The buffers' and detector's inputs moved every band down by 3 %

- Failed: the whole divider did not lock at 23.5 GHz in band 1, and without lock the 0.36 V
  injection quenched the core (op235, tt, first assembly: 0.3 mV at the outputs).
- Cause: the core was sized with 25 fF a node standing in for two buffers and the sequence
  detector; their inputs are about 45 fF. Band 1's centre moved from 22.95 to 22.28 GHz.
- Fix: the fixed tank MIM from 200 to 174 fF a node. Free-running centres 21.76, 22.97, 24.15
  and 25.33 GHz (whole divider with ideal gate sources at DC, tt); op235 then locked with
  drift 0.03° (op235, tt).

## 7. Runs of 8 ns read locked points near a range's centre as unlocked

- Failed: at slow_hot, 22.15 GHz in band 1 drifted 7° over 6–8 ns and locked by 16 ns
  (core bench, slow_hot, ideal gate drive 0.25 V).
- Cause: near a range's centre the two quadrature sequences are almost equally favoured and
  the pair takes several nanoseconds to settle into one.
- Fix: every lock run lasts 16 ns (meas/lockrun.py for lockgrid, edges and quadkick; benches/op235.sp).

## 8. I/Q tank mismatch breaks quadrature (open)

- Failed: the quadkick skew run (the Q tanks' inductance 1 % low, 10 fF more on ip) does not
  lock: I and Q run apart at about 34°/ns (quadkick, tt, 2026-12-20), nor at any corner in
  the sign-off run of commit b30f938. The mismatch samples of op235 give −10.1 … +12.7°
  (mean ± 3σ, same run). On the core bench
  (tt, band 1, 0.36 V on the gates): 0.1 % inductance mismatch gives 2–3° of quadrature
  error, 0.25 % gives 5–6°, 0.5 % gives 9–14°, 1 % up to 58°; 10 fF on ip alone, or 5 fF on
  both I nodes, breaks quadrature at some inputs. A larger 2f resonator helped a little
  (0.5 %: 14° at 400 pH, 11° at 800 pH); 150 pH lost lock.
- Cause: the pumped injection through the mixers reaches I through Q's voltage and Q
  through I's, so both see the same injection phase: it holds φ(I) + φ(Q) but exerts no
  pull on φ(Q) − φ(I). Only the 2f coupling through the common source node holds the
  difference, and it is weak against a difference in the tanks' own frequencies.
- Fix: not yet. The next issue must strengthen the I–Q coupling (the common node's 2f
  impedance and the pairs' 2f current, or a direct quadrature coupling) and show it on the
  skew run and the mismatch samples; the rows quad_skew, quad_phase and iq_amplitude stay on
  the pending list until then.

## 9. slow_hot: 22.0 GHz locked in no band, 23.0 GHz locked without quadrature

- Failed: lockgrid at slow_hot read 6 of 7: 22.0 GHz drifted 11° in band 1 and found no
  other band; 23.0 GHz locked in band 1 (its first band) with I and Q 167° apart and 81 mV
  of swing, so quad_grid read 77° and swing 81 mV (sign-off run on a clean clone,
  2026-12-20, commit 7f40741).
- Cause: at slow_hot the mixers' gate bias vbm = vdd − |Vtp| (0.68 V) leaves them
  conducting much of the cycle; the mean conduction loads the tanks, the pairs settle slowly
  near a range's centre and lose quadrature near its edge.
- Fix: vbm about 50 mV higher (addivq_bias vbm_ua = 4 in the top level): at slow_hot 22.0
  GHz locks in band 1 (2.0° error, 332 mV) and 23.0 GHz no longer locks in band 1 but does in
  band 2 (0.0°, 344 mV); at tt, fast_cold and slow_cold the points tried still lock with
  errors under 0.2° (whole divider, development runs of single points, 16 ns).

## 10. Band 0 does not oscillate at slow_hot (open)

- Failed: in band 0 at slow_hot the core's amplitude is zero with or without injection at
  22.0 GHz (whole divider, slow_hot, vbm_ua 11 and 4 alike). No grid input needs band 0 at
  slow_hot (its centres move down about 3.5 %), so lock_grid does not see it.
- Cause: band 0 has all bank units on; their switches' loss and the largest capacitance
  give the lowest tank resistance, and at 85 °C and ss the pairs' gain falls short of the
  plan's start-up loop gain of 2 (design review D7).
- Fix: not yet; the next issue (corners) must raise band 0's start-up gain at slow_hot.
