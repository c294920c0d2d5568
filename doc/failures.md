# addivq — design failures

Each failure met while building addivq has a numbered section: what failed, its cause,
its fix, and the run behind each figure. Dates are 2026-12-20.

The runs named below are the committed benches (op235, lockgrid, quadkick, edges) and
these development decks, which are not committed (they live in the untracked build/ folder):

| deck | what it runs |
|---|---|
| core bench | the core alone (ip/addivq_core.sp or its parameterised forerunner) with the four tank inductors, ideal sources on gp/gn (vbm ± A at f_in) and a 100 µA diode for vbt; from the supply ramp with a 20 ps kick into ip, judged over the last 2 ns like the benches |
| injection, bias, buffer block benches | one block with ideal sources around it |

## 1. The core oscillated weakly and its input range stayed under ±0.45 GHz

The first sizing failed on the core bench as follows:

| | finding | run |
|---|---|---|
| failed | pairs of 4 × 10 µm, 4 mA tail, 8 µm mixers: locked at 23.0 GHz only, with 0.44 V differential peak (0.22 V a side), and at none of 2f0 ± 0.45 GHz with 0.2–0.3 V on the gates; with vbm at 0.65 V the oscillation died (0.03 V) | core bench, tt, band 1 |
| cause | the mixers' mean conduction loads each tank node by 2·g0, about as much as the inductor's own loss; a gate bias near threshold with 0.3 V of swing costs as much conductance as it injects, and the small pairs had too little gain to carry it | |
| fix | pairs 16 µm, tail 5 mA, mixers 24 µm, gates at vbm ≈ vdd − \|Vtp\|: 0.45 V a side and 1.5 GHz input ranges with 0.25 V on the gates | core bench, tt, bands 0–3 |

## 2. I and Q locked in phase below the range centre

With the fixed tank capacitance as a differential MIM across each tank, the core bench gave:

| | finding | run |
|---|---|---|
| failed | Δ = 0° or 180° for inputs below 2f0, 90° only above it: Δ = −179° at 2f0 − 0.75 GHz, −5° at −0.45 GHz, +90° above; alike with an ideal tail and with any 2f resonator of 100–900 pH | core bench, tt, band 1 |
| cause | a differential MIM leaves the tanks' common mode at 2f near the inductors' resonance with the few single-ended femtofarads, a high impedance: the large 2f common-mode swing couples the pairs in phase. The plan's behavioural model (analysis/quadrature_model.py) has all its tank capacitance single-ended, so it did not show this | |
| fix | the fixed tank capacitance single-ended, a MIM from each tank node to vss: Δ = ±90° (within 1°) at 2f0 ± 0.45 and ± 0.75 GHz | core bench, tt, band 1 |

## 3. Without the 2f resonator quadrature was lost inside the range

With cs tied to the tail's drain, the core bench gave:

| | finding | run |
|---|---|---|
| failed | Δ ran from +82° to +163° and −173° across band 1's locked range, 22.12–23.62 GHz | core bench, tt |
| cause | the common source node carries the pairs' sources and the tail's drain, far over the budget's 80 Ω at 2f; the 2f currents of I and Q then need not cancel | |
| fix | the plan's 2f resonator, 400 pH (addivq_ind) from cs to the tail's drain td, with 2 pF of MIM from td to vss: Δ = ±90° (within 3°) over the same range | core bench, tt |

## 4. The resistively loaded injection pair reached a quarter of the gate swing

The resistively loaded pair (48 µm at 5.5 mA, 140 Ω rppd loads, MIM coupling) failed as follows:

| | finding | run |
|---|---|---|
| failed | 53–66 mV peak on gp and gn over 22–25 GHz at all four corners, where 0.25 V is needed; with 0.1 V on the gates the core's range falls to 0.6 GHz | injection block bench; core bench, tt, band 1 |
| cause | at 25 GHz each drain is about 140 Ω in parallel with 80 fF, the pair's input capacitance halves the source's 100 mV, and the output MIM divides again: a gain of 0.55 where 2.5 is needed. A larger R, W or MIM did not help | |
| fix | inductive peaking with the project's lumped inductor model: 350 pH beside each rppd load (the drains sit at vdd in DC) and 450 pH across the pair's gates, with cross-coupled MIMs that cancel most of the pair's Cgd: 0.29–0.41 V over 22–25 GHz at every corner | injection block bench, real four-mixer load |

The fix departs from the specification's "resistively loaded" pair: the rppd loads remain
and the inductors are added.

### 4.1 A resistive pair on the mixer gates does not fit the power limit

A resistive pair that drives the mixer gates directly, without the AC coupling of the
attempt above, was costed in design review D10 (hand estimates from the kit's model cards
and the first cut's figures; nothing was simulated) against the first cut:

| | resistive pair, DC-coupled | first cut, peaked amplifier | source |
|---|---|---|---|
| load | near 60 Ω a side: pole near 25 GHz with about 100 fF a side | rppd loads with peaking | design review D10 |
| current | the drop vdd − vbm, about 0.3–0.4 V, across 60 Ω: 5–6.7 mA a side | 5.5 mA in the tail | design review D10; ip/addivq_inj.sp |
| op235.power_mw at tt | 29.5–33.5 mW against the 26 mW limit | 24.1 mW | design review D10; op235, sign-off run of commit b30f938 |
| gate swing | not built; the AC-coupled resistive attempt reached 53–66 mV of the 0.25 V needed | 0.29–0.41 V | injection block bench, as above |

D10 also finds that such a pair leaves saturation at the drain trough at slow_cold, and
that a DC coupling puts the pair's offset on gp − gn. The inductive peaking therefore
stays; signoff/pending lists it as inj_topology, with the gate swing and the power above,
for the specification's owner. A resistive attempt is worth making only if the mixers'
gate load halves; op235.power_mw and the injection block bench at slow_cold would then
show it.

## 5. The bias lines took 8–20 ns to settle

The bias lines were started by a 200 ps supply ramp into 150 units of load:

| | finding | run |
|---|---|---|
| failed | the unit currents within 1 % only 12–20 ns after the ramp, with +27 % overshoot at fast_cold | bias block bench |
| cause | about 2 pF of unit gates on vbn charged by the 100 µA reference alone (a time constant near 2.5 ns) | |
| fix | a 300 µA three-unit diode for vbn, boosters that act only while a line is more than about 2 % short, a follower for vbc: every line within 1 % after 1.7–3.7 ns, overshoot below 5 % | bias block bench, four corners |

## 6. The buffers' and detector's inputs moved every band down by 3 %

The first assembly of the whole divider failed at tt:

| | finding | run |
|---|---|---|
| failed | no lock at 23.5 GHz in band 1; without lock the 0.36 V injection quenched the core (0.3 mV at the outputs) | op235, tt, first assembly |
| cause | the core was sized with 25 fF a node standing in for two buffers and the sequence detector, whose inputs are about 45 fF; band 1's centre moved from 22.95 to 22.28 GHz | |
| fix | the fixed tank MIM from 200 to 174 fF a node: free-running centres 21.76, 22.97, 24.15 and 25.33 GHz; op235 then locked with drift 0.03° | whole divider with ideal gate sources at DC, tt; op235, tt |

## 7. Runs of 8 ns read locked points near a range's centre as unlocked

A run of 8 ns misread a locked point at slow_hot, with an ideal gate drive of 0.25 V:

| | finding | run |
|---|---|---|
| failed | 22.15 GHz in band 1 drifted 7° over 6–8 ns and locked by 16 ns | core bench, slow_hot |
| cause | near a range's centre the two quadrature sequences are almost equally favoured, and the pair takes several nanoseconds to settle into one | |
| fix | every lock run lasts 16 ns (meas/lockrun.py for lockgrid, edges and quadkick; benches/op235.sp) | |

## 8. I/Q tank mismatch broke quadrature

The skew run (Q tanks' inductance 1 % low, 10 fF more on ip) and the mismatch samples of
the first cut failed as follows:

| | finding | run |
|---|---|---|
| failed | the skew run does not lock: I and Q run apart at about 34°/ns | quadkick, tt |
| failed | the skew run locks at no corner; the mismatch samples give −10.1 … +12.7° (mean ± 3σ) | sign-off run of commit b30f938 (quadkick; op235) |
| cause | the pumped injection through the mixers reaches I through Q's voltage and Q through I's, so both see the same injection phase: it holds φ(I) + φ(Q) but exerts no pull on φ(Q) − φ(I). Only the 2f coupling through the common source node holds the difference, and it was weak against the device mismatch on the tank nodes (section 11) | |
| fix | section 11 | |

The quadrature error grew with I/Q tank mismatch as follows (core bench, tt, band 1,
0.36 V on the gates, first cut):

| mismatch | quadrature error |
|---|---|
| 0.1 % inductance | 2–3° |
| 0.25 % inductance | 5–6° |
| 0.5 % inductance | 9–14°; 14° with a 400 pH 2f resonator, 11° with 800 pH; 150 pH lost lock |
| 1 % inductance | up to 58° |
| 10 fF on ip alone, or 5 fF on both I nodes | quadrature broken at some inputs |

## 9. slow_hot: 22.0 GHz locked in no band, 23.0 GHz locked without quadrature

lockgrid at slow_hot read 6 of 7:

| | finding | run |
|---|---|---|
| failed | 22.0 GHz drifted 11° in band 1 and found no other band; 23.0 GHz locked in band 1 (its first band) with I and Q 167° apart and 81 mV of swing, so quad_grid read 77° and swing 81 mV | sign-off run on a clean clone of commit 7f40741 |
| cause | at slow_hot the mixers' gate bias vbm = vdd − \|Vtp\| (0.68 V) leaves them conducting much of the cycle; the mean conduction loads the tanks, the pairs settle slowly near a range's centre and lose quadrature near its edge | |
| fix | vbm about 50 mV higher (addivq_bias vbm_ua = 4 in the top level): at slow_hot 22.0 GHz locks in band 1 (2.0° error, 332 mV) and 23.0 GHz locks in band 2, not band 1 (0.0°, 344 mV); at tt, fast_cold and slow_cold the points tried still lock with errors under 0.2° | whole divider, development runs of single points, 16 ns |

## 10. Band 0 does not oscillate at slow_hot (open)

Band 0 fails at slow_hot on the whole divider:

| | finding | run |
|---|---|---|
| failed | in band 0 the core's amplitude is zero with or without injection at 22.0 GHz, at vbm_ua 11 and 4 alike. No grid input needs band 0 at slow_hot (its centres move down about 3.5 %), so lock_grid does not see it | whole divider, slow_hot |
| cause | band 0 has all bank units on: their switches' loss and the largest capacitance give the lowest tank resistance, and at 85 °C and ss the pairs' gain falls short of the plan's start-up loop gain of 2 (design review D7) | |
| fix | none yet | |

Open work: raise band 0's start-up gain at slow_hot to the loop gain of 2; band0_slow_hot
stays in signoff/pending until then.
