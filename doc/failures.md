# addivq — design failures

Each failure met while building addivq has a numbered section: what failed, its cause,
its fix, and the run behind each figure. Dates are 2026-12-20 and, from section 17 on,
2026-12-21.

The runs named below are the committed benches (op235, lockgrid, quadkick, edges) and
these development decks, which are not committed (they live in the untracked build/ folder):

| deck | what it runs |
|---|---|
| core bench | the core alone (ip/addivq_core.sp or its parameterised forerunner) with the four tank inductors, ideal sources on gp/gn (vbm ± A at f_in) and a 100 µA diode for vbt; from the supply ramp with a 20 ps kick into ip, judged over the last 2 ns like the benches |
| injection, bias, buffer block benches | one block with ideal sources around it |
| stability, first part | benches/stability.sp without its second part (the amplifier on a bias of its own), every node of xbias saved; it reads the bench's bias figures (11.61 % at ss with bcs passives, 3.07 % at tt) |
| free-running runs | the whole divider from the supply ramp with the LO source at zero amplitude, one run a band, 8 ns; twice the tank frequency from the zero crossings of ip − in over the last 3 ns |
| extraction of parts | layout/core.py with some blocks left out, extracted by Magic as signoff does; capacitance summed a net |
| device voltages | the whole divider locked at 25.0 GHz in band 3 at fast_cold on the extracted core; the largest \|VGS\|, \|VDS\|, \|VGD\| of each core device over the last 10 ns |
| power deck | the whole divider's operating point on the netlist signoff simulates (extracted core), the fixture's sources at their final values with the LO at zero, a 0 V source on each branch of xbias; with the kit's mismatch libraries and `.option seed=k` as signoff's sample k, so the same draws (its power over seeds 1–30 follows op235's samples with correlation 0.9995); `mm_ok=0` on groups of devices to rank them |
| threshold sensitivities | the power deck without mismatch, a ±1 mV source in series with one device's gate (a threshold shift), power's change per mV; each device's σ from the kit's 3.9 / 2.2 mV·µm over √(W·L·m) |
| 16 ns runs | op235's deck with the 0 V sources of xbias, no mismatch; block currents and bias lines a nanosecond at a time |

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

## 10. Band 0 did not oscillate at slow_hot

Band 0 failed at slow_hot on the whole divider of the first cut:

| | finding | run |
|---|---|---|
| failed | in band 0 the core's amplitude is zero with or without injection at 22.0 GHz, at vbm_ua 11 and 4 alike. No grid input needs band 0 at slow_hot (its centres move down about 3.5 %), so lock_grid does not see it | whole divider, slow_hot |
| failed | with the LO at zero amplitude band 0 does start, slowly (200 mV near 6.5 ns, 380 mV at 10 ns); with the LO on at 22.0 GHz it stays dead (0.13 mV) | startup bench; a development run with the LO on, slow_hot, first cut |
| cause | band 0 has all bank units on: their switches' loss and the largest capacitance give the lowest tank resistance, and at 85 °C and ss the 16 µm pairs' gain falls short of the plan's start-up loop gain of 2 (design review D7) | |
| fix | the 32 µm pairs of section 11: band 0 starts at slow_hot on the core bench (0.33 V differential free-running, where the first cut gave 0) and in the whole divider: 659 mV in band 0 with the LO at zero amplitude, and 0.68 V differential with the LO on at 22.0 GHz (it locks in band 1 there) | core bench, slow_hot, band 0; startup and lockgrid (run in_22p0_band0), slow_hot, sign-off run of the 6 mA design with a 5 mA injection tail |

## 11. Quadrature under device mismatch: the ranking, then wider pairs in fingers

Before any change, the first cut was measured at tt, 23.5 GHz, band 1 (whole divider,
op235 deck). The stiffness S is the quadrature error for 0.1 % I/Q inductance skew (a
parallel inductance of 1000 × 450 pH on both nodes of one tank):

| skew | core_delta error | run |
|---|---|---|
| Q tanks 0.1 % low | +1.56° | op235 deck with the skew, tt |
| I tanks 0.1 % low | −1.70° | same |
| Q tanks 0.3 % low | +4.98° | same |
| the core bench (ideal gate drive, capacitive loads) | ±2.5° for ±0.1 % | core bench, tt, band 1 |

So S = 1.6° in the whole divider (the behavioural model of the plan gives 0.75°). The
contributors were then ranked with the 30 seeds of the sign-off, mismatch left in one
device group at a time (`mm_ok=0` on every other kit device, in development copies of the
netlists; op235 at tt, `signoff sim --samples 30`). The equivalent skew is σx = σ/S × 0.1 %:

| group left in | σ of core_delta_deg | σx | σ of phase_err_deg | σ of amp_imb_db |
|---|---|---|---|---|
| all | 3.62° | 0.22 % | 3.81° | 0.107 dB |
| cross-coupled pairs | 2.79° | 0.17 % | 2.85° | 0.061 dB |
| mixers | 2.08° | 0.13 % | 2.19° | 0.006 dB |
| buffers | 0.91° | 0.056 % | 1.10° | 0.061 dB |
| tank MIMs | 0.59° | 0.036 % | 0.61° | 0.005 dB |
| bank units | 0.53° | 0.033 % | 0.55° | 0.005 dB |
| sequence detector | 0.14° | 0.009 % | 0.15° | 0.002 dB |
| injection path and bias | 0.11° | 0.007 % | 0.13° | 0.014 dB |
| core tail and its MIM | 0.00° | 0 | 0.00° | 0.000 dB |

The pairs and the mixers are 95 % of the variance. On the core bench, a 5 mV threshold
offset on one pair device moved the quadrature 2.9°, 2 nm more length on one pair device
1.4°, and 2 nm more length on one mixer 1.7°: both the threshold and the per-instance
length draw act.

The fix, with the core bench's S and the whole divider's (S is the mean of the ±0.1 %
runs; the core bench retunes the fixed MIM to the first cut's free-running frequency):

| change | S, core bench | S, whole divider | run |
|---|---|---|---|
| first cut: pairs 16 µm, mixers 24 µm, one instance each | 2.44° | 1.6° | core bench; op235 deck with the skew |
| pairs 24 µm | 0.91° | | core bench, retuned to the same free-running frequency |
| pairs 32 µm (8 instances of 4 µm) | 0.62° | 0.5° (+0.44°, −0.57°) | core bench; op235 deck with the skew |
| pairs 48 µm, or 32 µm at L = 0.2 µm | 0.82°, 0.99° | | core bench: the larger common-node capacitance costs amplitude |
| tail 6 or 7 mA with 32 µm pairs | 0.49°, 0.42° | | core bench; 6 mA taken, with the buffers at 1.8 mA to pay for it |
| mixers 16 µm | 0.54° with 24 µm pairs | | core bench; not taken: the range narrows |

Wider pairs lower the overdrive, which sharpens how the shared node hands the tail current
between the pairs; the 2f resonator's value (250–1600 pH) hardly mattered. The pairs and
mixers are drawn and simulated as separate two-finger instances of 4 µm, so that each
finger pair's length and threshold are drawn on their own, as in silicon; the buffers'
input devices likewise. The band banks and the fixed MIM were retuned (section 14).

The same 30 seeds after each step (op235, `signoff sim --samples 30` or the sign-off run):

| step | phase_err_deg, mean ± 3σ | σ | amp_imb_db, mean ± 3σ |
|---|---|---|---|
| first cut | −10.1 … +12.7° | 3.81° | −0.36 … +0.28 dB |
| 32 µm pairs, pairs, mixers and buffer inputs in fingers, wire loads | −5.8 … +5.9° | 1.95° | −0.33 … +0.29 dB |
| the same with the bias and bank changes of sections 12 and 13 | −4.7 … +4.5° | 1.53° | −0.34 … +0.27 dB |
| core tail 6 mA, injection tail 5 mA | −3.96 … +3.52° | 1.25° | −0.26 … +0.15 dB |
| injection tail back to 5.5 mA, buffers 1.8 mA, band 3 retuned (section 16; the sign-off run) | −3.99 … +3.66° | 1.28° | −0.26 … +0.14 dB |

With mismatch left in the core alone the second step gave σ 1.48° of core_delta_deg, and
with it left in everything else 0.31° (30 seeds each; the reference ramp of section 12 came
in during these runs): the core still dominates. On the core bench the 32 µm pairs at
6.5 mA with 0.33 V on the gates moved 1.24° for a 5 mV offset on one pair device,
0.76° for 2 nm more length on one pair device and 0.62° for 2 nm more on one mixer: the
pairs' threshold offsets lead. The specification's 4° holds; the plan's 3° does not
(signoff/pending, quad_target). Wider pairs (48 µm) or longer ones (0.2 µm) did worse on
the core bench, the common node's larger capacitance costing amplitude; single-finger
instances (16 × 2 µm) gained 4 % and were not taken.

## 12. Bias lines overshot after the supply ramp

| | finding | run |
|---|---|---|
| failed | bias_overshoot_pct 16.4 % at tt and 26.1 % at fast_cold (vbc; vbn and vbt near 20 % at fast_cold) | stability bench, first cut, each corner |
| cause | the fixture's ideal 100 µA reference was on from t = 0 while the supply ramped, and drove the iref pin to 8 V; once the reference ramps with the supply, as a supply-derived reference does, 5.9 / 4.4 / 5.6 / 10.5 % remain (tt, slow_hot, fast_cold, slow_cold): the pin still overshoots while vcp is low, master 2's gate pg2 dips, and xpg lifts vcp and with it vbc | stability bench; development runs with the reference ramped |
| fix | the fixture's reference ramps with the supply; xpg's gate through 10 kΩ and 50 fF (0.5 ns): 2.9 / 6.1 / 3.9 / 8.1 % (a 100 or 200 fF capacitor on pg2 itself made tt worse, 8.0–8.6 %) | development copy of the stability bench, four corners; stability, slow_cold, on the changed circuit: 8.07 %; the sign-off run: 3.1 / 6.1 / 4.5 / 8.1 % |

## 13. An off bank switch saw 1.54 V at fast_cold

| | finding | run |
|---|---|---|
| failed | the largest device voltage of the core and buffers at fast_cold was an off bank switch: gate at 0 V, its terminals at vdd plus the tank swing through the MIM, 1.54 V from gate to drain (target 1.5 V; process 1.65 V). Next: the buffers' input devices (1.17 V), the pairs (0.98 V), the mixers (1.00 V) | whole divider, fast_cold, band 3 at 25.0 GHz and band 0 at 22.5 GHz, peaks over the last 10 ns |
| cause | the off level of the switch terminals was vdd | |
| fix | 40 kΩ from each switch terminal to vss: the off level is 0.8 vdd (0.8 vdd: the switch now sees at most 1.28 V, the buffers' inputs 1.18 V, the pairs 0.98 V, the mixers 1.01 V; 1.30 V at most with the final 6 mA tail, doc/corners.md) | whole divider, fast_cold, band 3 at 25.0 GHz, on the changed circuit |

## 14. Wire loads and wider pairs moved the bands

| | finding | run |
|---|---|---|
| failed | with the estimated wire loads (doc/floorplan.md) and the 32 µm pairs, the free-running centres fell and the band steps shrank: 21.82, 22.99, 24.10, 25.20 GHz against the plan's 21.7, 22.95, 24.2, 25.5 | whole divider, LO at zero amplitude, tt, each band |
| cause | more fixed capacitance on the tanks (20 fF of wiring, 16 µm more pair a node) lowers the tuning ratio of the same bank units | |
| fix | the fixed MIM from 174 to 83 fF (7.45 µm) and the bank units 6.67, 6.30 and 6.00 µm: 21.69, 22.93, 24.19, 25.50 GHz (with the bank's off level of section 13), within ±0.1 % of the plan | same runs, on the changed circuit |

## 15. The over-neutralised injection amplifier rings only at the slow corners

The stability bench (design review D14) was shown against the amplifier that is known to
oscillate with its input open: the neutralisation MIMs xnp, xnn at 4.4 µm instead of
3.8 µm, in a development copy of the first cut (5.5 mA tail), judged by inj_ring_mv:

| corner | inj_ring_mv, 4.4 µm | inj_ring_mv, 3.8 µm (as built) | run |
|---|---|---|---|
| tt | 0.45 (decays, τ about 0.36 ns) | 3.7e-9 | stability, development copy, first cut |
| slow_hot | 361.8 | 4.2e-6 | same |
| fast_cold | 1.3e-6 | 1.8e-5 | same |
| slow_cold | 400.9 | 3.0e-7 | same |

The row inj_stability (≤ 5 mV at every corner) fails on the over-neutralised amplifier at
slow_hot and slow_cold, so it catches it; at tt and fast_cold that amplifier is stable in
this bench, and the plan's "oscillates with its input open" holds at the slow corners only.

## 16. The 6 mA core tail narrowed the ranges

| | finding | run |
|---|---|---|
| failed | lockgrid at slow_hot read 6 of 7: 24.5 GHz locked neither in band 2 (upper edge near 24.35 GHz) nor in band 3 (lower edge near 24.55 GHz) | sign-off run of the 6 mA design with a 5 mA injection tail; development runs at 24.4 and 24.6 GHz |
| failed | edges.pos_235 read 0.91 at tt (band 1 22.14–23.63 GHz), over the project row's 0.8 | same sign-off run |
| cause | η = I_inj/I_osc fell with the larger tail current and the smaller injection current | |
| fix | the injection tail back to 5.5 mA (the buffers at 1.8 mA pay for it) and 4 fF moved from bank unit 0 into the fixed MIM, so band 3 alone moves 0.45 % down (free-running centres at tt 21.72, 22.97, 24.23, 25.39 GHz, within the plan's ±0.5 %): 24.5 and 24.4 GHz lock in band 3 at slow_hot; band 1 still reaches only to about 23.65 GHz at tt, and pos_235 stays listed | whole divider, slow_hot and tt, development runs; sign-off run (README.md, section 2): lockgrid 7 of 7 at every corner |

## 17. vbc overshot 11.6 % at ss devices with bcs passives

| | finding | run |
|---|---|---|
| failed | at the crossing of ss devices with bcs passives (1.20 V, 27 °C; doc/corners.md) bias_overshoot_pct read 11.61 % (vbc), over bias_stability's 10 % | stability, development corner ss_bcs |
| cause | xpg's filter capacitor hung from vdd, so pg2f stood at 1.09 V at 0.3 ns and xpg was nearly off until 1 ns; vcp stalled at 0.62–0.64 V from 0.4 to 0.9 ns, the pin's cascode starved, and the pin rose to 1.09 V (0.61 V final); master 2 pulled pg2 to 0.32 V (0.57 V final), and through the filter xpg then drove vcp to 1.056 V at 2.1 ns (0.957 V final). vgc rose 0.15 V over its final value, the follower starved, and vbc's booster, late to turn off, took vbc to 1.098 V at 2.5 ns (0.983 V final) | stability, first part, ss_bcs, every node of xbias |
| fix | the filter's 50 fF split, 22.5 fF to vdd (xcpf) and 27.5 fF to vss (xcpg): pg2f starts at 0.70 V, near pg2's final value, xpg conducts right after the ramp, the pin peaks at 0.85 V, and vbc at 1.050 V. the same 10 kΩ and 0.5 ns; capacitors only, so no bias moves | stability, development corner ss_bcs and the four corners, on the changed circuit |
| rejected | 50 or 100 fF from vgc to vcp (with a 25/25 split): 11.7 and 15.1 % at ss_bcs (with 50 fF vcp rose later and the pin to 1.03 V); xpr and xsr doubled (on the 25/25 split): 11.5 %, and vcp 52 mV lower | stability, first part, ss_bcs |

The split, fF to vdd / to vss, against bias_overshoot_pct (%), each from stability, first
part, at that corner; ss_bcs, ff_wcs (ff, 1.20 V, 27 °C, wcs) and ff_hot_lo (ff, 1.14 V,
85 °C, bcs) are the crossings of doc/corners.md:

| split | tt | slow_hot | fast_cold | slow_cold | ss_bcs | ff_wcs | ff_hot_lo |
|---|---|---|---|---|---|---|---|
| 50 / 0 (before) | 3.07 | 6.07 | 4.47 | 8.06 | 11.61 | 5.64 | 2.71 |
| 35 / 15 | | | | 7.58 | 10.34 | | |
| 25 / 25 | 2.11 | 4.18 | 2.27 | 6.89 | 7.96 | 2.27 | 1.31 |
| 22.5 / 27.5 (built) | 2.02 | 3.21 | 1.99 | 6.49 | 6.85 | 1.94 | 1.22 |
| 20 / 30 | 1.86 | 2.10 | 1.76 | 5.82 | 5.52 | 3.19 | 1.29 |
| 17.5 / 32.5 | | | 6.17 | | | 8.30 | |
| 15 / 35 | 4.30 | 1.58 | 10.76 | 3.50 | 2.97 | | |
| 10 / 40 | | | | 3.29 | 4.18 | | |
| 0 / 50 | | | | | 10.67 | | |

Less on vdd helps the slow corners down to 15 fF; under 20 fF the fast corners overshoot
again (at 15 fF xpg drove vcp to 1.00 V against 0.92 V final at fast_cold). 22.5 / 27.5
sits between the two edges.

Runs on the built circuit, `signoff sim` of stability on a development configuration with
the ss_bcs corner added (2026-12-21), against the same before the change:

| figure | tt | slow_hot | fast_cold | slow_cold | ss_bcs |
|---|---|---|---|---|---|
| bias_overshoot_pct, before | 3.07 (vbt) | 6.07 (vbc) | 4.47 (vbt) | 8.06 (vbc) | 11.61 (vbc) |
| bias_overshoot_pct, after | 2.02 (vbt) | 3.21 (vbc) | 1.99 (vbt) | 6.49 (vbc) | 6.85 (vbc) |
| inj_ring_mv, after | 2.7e-9 | 5.2e-6 | 8.4e-6 | 4.4e-7 | 1.6e-8 |

The biases do not move: the bias block alone (.op, iref 100 µA) gives the same vbt, vbn,
vbc, vbm, vcmi and supply current before and after to seven digits at the five corners; in
the whole divider, the mean over the last 2 ns of the 12 ns bench moves at most 0.21 mV
(vbn and vbt at slow_hot, still settling: 0.00 mV at 30 ns, stability, first part, 30 ns);
power at tt 25.008 mW before, 25.010 mW after (op235, tt, no samples).

## 18. The drawn core: its wiring moved the bands 6–9 % down and I against Q

The first drawing of layout/core.py was clean in DRC and LVS (signoff/addivq_core.toml).
Its extraction, in the whole divider, failed in four ways. Each row names its run; the
runs are development runs of `signoff sim` on the configuration with the core's `layout`
key (2026-12-21), and capacitances are Magic's extraction summed a net.

| | finding | run |
|---|---|---|
| failed | op235 at tt did not lock (drift 1094°); the free-running bands sat 5.6, 6.6, 7.4 and 8.8 % under the plan | op235, tt; free-running runs of the whole divider with the LO at zero, tt |
| cause | 109–116 fF of wiring a tank node, where the schematic carried none inside the core: the M4 tank buses, 1.2 µm wide at 0.5 µm from vss shields over the core's whole width, 28 fF; the pair rows' drain, source and gate tracks at the minimum spacing, 35 fF (ip to in 15.6 fF); the mixer rows, 27 fF | extraction of the whole core and of the core without each block |
| fix | buses 0.8 µm wide, one vss shield only, between the I and the Q levels; in the pair rows the two drain tracks apart with the source track between; one track a net in the mixer rows; half the straps. 59–65 fF a node | the same extractions |
| fix | retuned: the fixed MIM 87 → 16 fF (7.62 → 3.27 µm), the bank units 6.67, 6.30, 5.74 → 6.91, 6.43, 6.15 µm: free-running bands +0.15, +0.30, +0.34, +0.36 % from the plan | free-running runs, tt, on Magic's netlist |

| | finding | run |
|---|---|---|
| failed | after the retune, op235 at tt read a quadrature error of +0.30°, and +1.20° once the gate lines were shielded (below); the schematic read −0.05° | op235, tt, no samples, on the first merge (below) |
| cause | the error moves −4.3° for each fF added to both Q nodes: a tank must match its twin to 0.05 fF. The mixer loop is a ring, not a mirror image, so its wiring cannot match I to Q; the I tank carried 0.2 fF more than the Q tank | op235, tt, 1 fF added on qp and on qn: −3.99° |
| fix | the Q tank's fixed MIMs 3.295 µm against I's 3.27 µm (0.25 fF more), a trim in the schematic and the layout alike: +0.15° on the first merge, −0.14° on the built netlist | op235, tt, no samples, on the first merge (below): Q MIMs 3.29 µm +0.35°, 3.30 µm −0.07°, 3.295 µm +0.15°; on fingers times m, 3.295 µm, −0.14° |

| | finding | run |
|---|---|---|
| failed | the couplings of the mixer gates to the tanks were not those of the ring: gp to qp 1.29 fF against gn to in 0.81 fF, gn to ip 0.89 against gp to qn 0.31; gp ran beside the top row's qp track, gn beside the bottom row's ip and in tracks. Adding the missing couplings moved the error −0.24° | extraction; op235, tt, with 0.58 fF gp to qn and 0.48 fF gn to in added |
| fix | vdd shields on Metal2 between the gate lines and each row's tracks: every gate-to-tank coupling 0.24–0.58 fF, in the ring's pattern | extraction |
| failed | the bank units faced each other MIM to MIM only as in to qp and qn to ip (two of the ring's four links, 3.4 fF each) | extraction of the banks alone |
| fix | the right half's I unit drawn unmirrored, so that its neighbours give the other two links: the four links 5.9, 6.4, 6.5, 5.9 fF | extraction |

| | finding | run |
|---|---|---|
| failed | each whole-divider run took 3.2 times as long on the extraction (op235 at tt 3 min 34 s against 1 min 10 s), which would have taken CI past 60 minutes | op235, tt, no samples |
| cause | Magic extracts every finger as a transistor, 220 for the schematic's 63 instances; and it leaves each rppd body as a floating net, fF to vss behind 1e15 Ω, which cost 40 % of a run alone | the same deck with the core's capacitors, or only the floating nets', removed |
| fix | layout/simnet.py writes the netlist the sign-off simulates: every capacitor, resistor and MIM of Magic's, each schematic instance as its drawn finger times m (one mismatch draw an instance, as on the schematic) with the drawn junction areas, the floating nets dropped. signoff holds it to the schematic and to Magic's capacitance. op235 at tt about 1 min 40 s | op235, tt, no samples |
| failed | the first merge wrote each instance as one device with ng fingers. The kit's model gives such a device 17 % less gate capacitance than the same fingers apart (4.74 against 3.94 fF for 4 µm in two fingers, tt, 1 GHz): every band ran 2–3 % high on it against Magic's netlist, band 1's lock range sat 0.5 GHz above its free-running centre, 22.0 and 24.0 GHz fell between bands at slow_hot (lock_grid 5 of 7), and a retune on it (fixed MIM 30 fF) made that 4 of 7 | one device against two, ngspice .ac at tt; free-running runs at tt on both netlists; lockgrid at slow_hot |
| fix | fingers times m, which reproduces the two fingers' capacitances exactly; the free-running bands at tt on it +0.02, +0.22, +0.23, +0.26 % from the plan with the 16 fF fixed MIM | the same .ac; free-running runs, tt |

| | finding | run |
|---|---|---|
| failed | lock_grid 6 of 7 at slow_hot: 22.0 GHz locks in no band; tt, fast_cold and slow_cold 7 of 7 | lockgrid, sign-off run of README.md |
| cause | the core's wiring, not the MIMs, now holds most of the tanks' fixed capacitance (the fixed MIM is 16 fF, was 87), so the wcs MIM corner lowers the bands less than on the schematic, and band 1's lower edge lies just above 22.0 GHz at slow_hot | the same; free-running runs at slow_hot |
| attempt | a fixed MIM 4 fF larger (3.68 µm) locks 22.0 GHz at slow_hot (drift 0.12°), but 24.5 GHz then falls between bands 2 and 3: again 6 of 7 | lockgrid at slow_hot with 3.68 µm, development run |
| fix | a fixed MIM 1.3 fF larger, 3.40 µm in I and 3.425 µm in Q (the 0.25 fF trim kept): lock_grid 7 of 7 at every corner; 22.0 GHz locks in band 1 at slow_hot with a drift of 0.61° (the least margin of the grid). Band 1 at tt moves down 30–40 MHz (22.16–23.65 GHz), so pos_235 reads 0.90 (was 0.87); quadrature at tt +0.12° without samples, mean ± 3σ −4.81 … +4.81° (σ 1.60°) over the 30 samples | lockgrid at each corner, op235 at tt with and without samples, edges at tt, development runs of 2026-12-21 on the rebuilt extraction |
| open | the ranges at slow_hot leave little room between the band steps: the range_overlap row of the model judges it | |

Mismatch on the extraction: each instance draws once, as on the schematic. Quadrature over
30 samples at tt missed the specification's 4° in both development runs on the first
merge: mean +0.06°, σ 1.48°, −4.37 … +4.49° (op235), and mean −0.41°, σ 1.76°, −5.67 …
+4.86° (the sign-off run of that design, whose only other change was the bias block's new
MIM of section 17); the schematic's run read σ 1.28° (−3.99 … +3.66°). The two runs differ
in their draws, not in the design: one more device in the netlist moves every later
instance to another random number, and with 30 samples σ is known to about 13 %. The
sign-off run of README.md gives the figure that stands.

On the extracted core both kicks of quadkick leave the core in the same sequence (core
delta +89.9° at tt after the kick into ip and after the kick into qp, quadkick, sign-off
run), where on the schematic they left it in opposite ones; so the planted fault
tied_select, aimed at quadkick's sequence_tt, was no longer caught (the faults check of
the sign-off run of commit fc600a6). Which sequence a start picks moves with any change
to the netlist: op235 at tt starts the core reversed (+89.9°), and with the fault applied
in the normal one (−89.8°, development run), so seq_235 would not catch it either. Over
op235's 30 mismatch samples the core starts reversed in 16 (sign-off run): the fault is
aimed at seq_235_mc. The row sequence still passes, but it no longer sees both starts
(signoff/pending, seq_starts).

With the band plan of section 19, op235 starts the core reversed at nominal and in all
30 samples, with the fault applied too (core delta +90.1° at tt: seq_235 reads 0,
development run; seq_235_mc 0 in all 30 samples, faults check of the CI run of commit
6bce3ba). Those 31 runs of the fault took CI to 64 minutes, so tied_select is aimed at
seq_235, one run: caught in the sign-off run of README.md, and CI took 48 minutes. The two kicks of quadkick now leave the core in opposite sequences at
tt, fast_cold and slow_cold, and in one at slow_hot.


## 19. The model showed gaps between the ranges at slow_hot

| | finding | run |
|---|---|---|
| failed | with the units of section 18 (6.91, 6.43, 6.15 µm) and the 3.27 µm fixed MIM, the model's ranges at slow_hot left gaps of 197 MHz between bands 0 and 1 and 165 MHz between bands 2 and 3, and overlapped 9 MHz between bands 1 and 2: range_overlap (at least 100 MHz) missed there; tt 298 MHz, fast_cold 1190, slow_cold 669 | model at each corner, development runs of the model's first cut (2026-12-21) |
| cause | the ranges narrow where the injection weakens, while the units gave equal steps. η at slow_hot 0.27–0.38 against 0.41–0.47 at tt: the mixers' pumped current falls 20–33 % (slow and hot PMOS) and the gate swing 535 against 621 mV in band 0; and toward the high bands, the injection amplifier's gain falls with frequency (gate swing 410 mV in band 3 against 621 mV in band 0, tt) | the model bench's block figures (gate_band*_mv, iinj_band*_ua, eta_band*) at tt and slow_hot |
| fix | the units sized for equal overlaps at slow_hot: the steps' capacitances scaled 0.60, 0.76 and 0.68 (bands 0→1, 1→2, 2→3), chosen from the model's ranges at the four corners for the largest worst margin (overlaps and 100 MHz beyond 22.0 and 25.0 GHz), the tank capacitance of band 3 5 % larger. Built as units of 5.53, 5.71 and 5.22 µm (t2, t1, t0), with the switch's junction taken as 10 fF in series with the off unit, and the fixed MIM 4.89 µm (Q 4.905 µm, the I/Q trim 0.22 fF) | a scan over the model's ranges of the four corners (a development script, not committed) |
| result | the model's smallest overlap 386 MHz (slow_hot; tt 880, fast_cold 2082, slow_cold 1422), the narrowest range 1.24 GHz (slow_hot), the covered span 21.76–25.83 GHz at tt and 21.59–25.52 at slow_hot; on transistors lock_grid 7 of 7 at every corner, 22.0 GHz at slow_hot now in band 0 with a drift of 0.006° (was 0.61° in band 1), swing at least 333 mV | model and lockgrid at each corner, development runs on the rebuilt extraction |
| cost | the covered span is narrower than with equal steps: the stretch rows union_lo (21.5 GHz) and union_hi (26.0 GHz) are missed at every corner (signoff/pending, union_stretch) | model |

## 20. The model's ranges are 7–11 % wider than the transistors'

The model follows the specification's form of Adler's relation, ω_L = (ω0/2Q)·η/√(1−η²),
with every parameter from block benches on the sign-off's netlists (meas/model.py). The
block benches themselves needed three corrections before their figures meant what the
model takes them for:

| | finding | run |
|---|---|---|
| failed | forcing the tail's gate vbt to 0 V, to take the tank's Q without the pairs' negative conductance, also pulled vbn to 0.2 V (vbt hangs from vbn through 150 Ω in the bias block) and turned off the injection amplifier, the buffers and the detector, whose inputs load the tank | model's tank AC run, development |
| fix | the common node cs held at vdd: the pairs are off and every bias stays in place | the same |
| failed | with the tank nodes forced by pure sines, the mixers' current with the LO on less that with it off read 0.45 to 1.22 mA as the LO's phase moved: it holds a part that does not turn with the LO, extra loss rather than injection; pure sines also overstated the pumped current 13 % (853 against 744 µA), as the tanks carry about 70 mV of 2f common mode | model's mixer runs at four LO phases, tt, band 1 |
| fix | the tank nodes replay their free-running waveforms (DC and four harmonics); four LO phases, and I_inj is the largest part of the turning current in quadrature with the tank voltage, the part that moves the frequency | the same |
| failed | the large-signal gate swing is 11 % under the AC transfer (616 against 690 mV at tt, band 1) | model's injection runs, tt |
| fix | the large-signal swing at 2·f0, the AC transfer only for how η moves with the input frequency | the same |

With those, band 1's edges at tt on the model were 22.120 and 23.785 GHz against the
transistors' 22.191 and 23.688 GHz: edge_err_mhz 97 (limit 150; the plan's target 75),
on the design of section 18 (model's first cut; edges at tt, development run). The error
is mostly width: the mixers inject a pumped conductance times the other tank's voltage, so
their current scales with the amplitude (within 1 % for tank amplitudes of 0.69 and 0.73
V, mixer runs), and a phasor balance then gives ω_L = (ω0/2Q)·η without the square root.
With the same block figures that form gives 1.487 GHz at tt and 1.188 GHz at slow_hot
against the transistors' 1.496 and 1.188 GHz; the specification's form gives 1.665 and
1.274, 7–11 % too wide, so range_width and range_overlap read optimistic, most at
fast_cold (η near 0.6). The rest is a shift: the transistors' ranges are centred 66 MHz
(tt) and 36 MHz (slow_hot) below 2·f0. The model keeps the
specification's form; the band plan of section 19 keeps overlaps of 386 MHz or more on
it, room for ranges 11 % narrower.

### 20.1 The centre: the LO's mean load and the injection path's slope

On the design of commit c4aca43, band 1's transistor ranges are centred 77.8 MHz (tt) and
38.5 MHz (slow_hot) below 2·f0 (edges 22.523–24.062 and 22.357–23.594 GHz against 2·f0 =
23.3705 and 23.0140 GHz; each edge is the last locked input, the unlocked one 8–9 MHz
beyond, so each centre is known to ±4.5 MHz). The model's own centre already sat 99.5 MHz
(tt) and 18.5 MHz (slow_hot) below 2·f0, from the injection path's transfer falling with
frequency (η 6 % over its value at 2·f0 at 22.4 GHz, 12 % under at 24.2 GHz, tt): model
and transistors were 21.5 MHz apart at tt (20.0 at slow_hot, the model above), so most of
edge_err is width, not centre. Runs:
edges at tt and slow_hot and the centre probe, development runs of commit c4aca43. The
centre probe is the model's band-1 block benches plus a mixer run with the LO at zero and a
free-running run with the LO's mean admittance across each tank (build/, not committed).

| | finding | run |
|---|---|---|
| failed | B, the mixers' current that does not turn with the LO, was taken to move no edge | meas/model.py, commit c4aca43 |
| measured | B's part in quadrature with the tank voltage, the part that moves the centre, is mostly the replay's own current: with the LO at zero the I tank still draws 92 + j42 µA (tt) and 13 + j90 µA (slow_hot); as a susceptance it would move the centre −47 and −95 MHz on the I tank and −12 and −3 MHz on the Q tank | centre probe, tt and slow_hot |
| measured | the LO's own part (B less the LO-off run) is a conductance: 0.476 + j0.006 mS on the I tank, 0.475 + j0.005 on Q (tt; 0.392 + j0.006 and 0.391 + j0.006, slow_hot), 19–24 % of the loaded tank's 1/H0. The gates' DC moves 0.7 mV, cs none; the pumped mixers add 0.08 fF | the same |
| cause | the susceptance alone, Δf_in = −f0·H0·Im(Y)/Q, moves the centre −4.8 (I) and −3.8 MHz (Q) at tt, −4.9 and −4.2 at slow_hot; the conductance lowers the swing 11 % (769 → 685 mV, tt), and the core's frequency falls with its swing: the free-running f0 with the LO's mean admittance across each tank is −18.4 MHz of input (tt; the conductance alone −14.1, 7 ns instead of 4.5 −18.7) and −22.9 MHz (slow_hot) | free-running runs with the LO's mean admittance, tt and slow_hot |
| cause | the injection path's slope moves the centre too, by an amount that depends on the form of Adler's relation: −99.9 MHz at tt and −18.9 at slow_hot in the specification's form, −61.7 and −14.3 in the linear form ω_L = (ω0/2Q)·η of section 20 (closed-form edges from the same block figures; they give the Verilog-A model's edges within 5 MHz) | centre probe and the edges runs' injection AC runs |
| result | centre less 2·f0 with the mean load's shift: −79.3 MHz (tt) and −36.0 MHz (slow_hot) in the linear form against the transistors' −77.8 and −38.5; its edges 22.525–24.058 and 22.361–23.595 GHz, within 4 MHz of the transistors' last locked inputs. In the specification's form −116.6 and −40.2 MHz | closed-form edges from the centre probe's figures, tt and slow_hot |
| tried | meas/model.py taking the centre from block benches: an LO-off mixer run, the LO's mean admittance on each tank (B less that run, over V) as a resistor and a capacitor across it, a free-running run with them; a Verilog-A parameter dfc moving the centre and leaving the width at f0 (not kept: below) | development commit b787fb8 (branch h-centre, not merged) |
| failed | in the specification's form the slope's share is 38 MHz too large at tt, so with the centre term band 1's model range at tt is 22.372–24.136 GHz (centre_band1 −18.4 MHz) and edge_err 151.1 MHz against 133.4 before, over the row's 150: edge_match is missed. At slow_hot 22.302–23.646 GHz, edge_err 55.3 MHz against 73.2 | edges at tt and slow_hot, development runs, commit b787fb8 |
| measured | the centre term over the bands at tt: −28.6, −18.4, −4.3 and +3.9 MHz (bands 0–3); range_width 1.650 GHz, range_overlap 870 MHz (881 in the sign-off run of README.md), covered 21.734–25.834 GHz | model at tt, development run, commit b787fb8 |

The centre is explained within 3 MHz at both corners once the width follows the linear
form; the width stays the specification's (the specification's owner's decision, pending
edge_target), and with it the centre term costs edge_match at tt. So the model keeps its
centre at 2·f0 less the injection path's slope, as before: the centre term waits for the
linear form.

## 21. The divide-by-four variant: neither injection reaches the floor

The variant's first figure is its mechanism's (design review D17), on the core bench
meas/d4core.py: addivq4_core (ip/addivq4_core.sp) in band 1 with 1.2 nH tanks (Q = 10 at
6 GHz), a 0.8 nH 2f resonator, the real addivq_bias and addivq_inj driven from the
specification's 2 × 50 Ω source at 200 mV, four addivq_buf at 50 fF; from the supply ramp
with a 20 ps kick into ip, 20 ns, judged over the last 2 ns at exactly f_in/4 by the
divider's criterion, and counted as locked only with Q − I within 10° of ±90°. One band's
range is found from the centre (four times the free-running frequency, then four times the
pulled frequency of an unlocked run, three tries) by bisection of each edge to 25 MHz.
Runs, development runs of 2026-12-21 on the schematic: A, `signoff sim signoff/addivq4.toml
d4core --corner tt` with mechanisms cs cs16 sw12 sw24, on the files of commit edea855;
B, `signoff run signoff/addivq4.toml` (cs and sw12 at slow_hot), on the files of commit
db4af77 (the same circuit);
C, the bench's first runs at tt and slow_hot, before it counted quadrature and with the
core's first cut (16 µm cs devices, 2 mA of bias tail) under the switch runs; D, csr at tt.
After the bias change of section 24, E, `signoff run signoff/addivq4.toml` at commit 98a7507:
at slow_hot sw12 0.025 GHz (22.969–22.994, 647 mV, −90.0°), cs one point in quadrature
(23.011 GHz, −95.1°) and no range.

| mechanism | range in quadrature, input GHz, tt | slow_hot | tank amplitude, tt | Q − I at the lock |
|---|---|---|---|---|
| switches across the tanks, 12 µm PMOS, gates on gp (sw12) | 0.075, 23.662–23.737 (A) | 0.05, 22.961–23.011 (B) | 604 mV | −90.1° |
| the same, 24 µm (sw24) | none found (A); 0.025 in C | 0.025 (C) | 478 mV | −83° (C) |
| cs, 48 µm injection device (cs, the core as drawn up) | none (A): locks at −180°, 0.175 GHz with drift alone (C) | none (B): −118°; 0.025 with drift alone (C) | 922 mV | −143 … −180° |
| cs, 16 µm injection device (cs16) | none (A): locks at −118°, 0.05 GHz with drift alone (C) | 0.05, 23.116–23.166 (C) | 932 mV | −103 … −118° (slow_hot −90°) |
| cs, 48 µm, the 2f resonator halved to 0.4 nH (csr) | one point, 23.624 at −98.9° (D); at least 0.1 with drift alone | not run | 927 mV | −99 … −146° |

The injection amplifier gave 708–767 mV of differential gate swing at tt (gp − gn, peak,
at the lock) and 612–664 mV at slow_hot; the core drew 2.8–2.9 mA. In C the ranges "with
drift alone" come from the bisections, and the quadrature of every locked run was read from
the same raw files.

| | finding | run |
|---|---|---|
| failed | the eight-band floor is about 0.7 GHz of input a band at slow_hot (4.9 GHz of span with the ±4 % centre spread and seven 100 MHz overlaps), four bands need about 1.0 GHz; the direct injection reached 0.075 GHz at tt and 0.05 at slow_hot, the cs injection no lock in quadrature at tt, 0.05 GHz at slow_hot with the 16 µm device | A, B, C (above) |
| cause, direct | a conductance pumped at 4f moves the tank voltage to 3f and 5f; only the switch's nonlinearity in its own channel voltage (it conducts near each tank peak, at a 2f rate) leaves a term at f. A wider switch loads the tank more than it injects: the amplitude fell 922 → 604 → 478 mV and the range 0.075 → under 0.025 GHz | A, C |
| cause, cs | a pair's differential current is its tail current times the sign of its tank voltage, whose harmonics are (4/π)(1, −1/3, 1/5, …); a tail current I0 + I4 cos 4θ puts (2/π)(−1/3 + 1/5)·I4 = −0.085·I4 at f against (4/π)·I0 = 1.27·I0 of the pair's own, so η = 0.067·I4/I0. The divider's band 1 at tt (η about 0.45 for 1.53 GHz at 23.3 GHz, section 19 and 20) gives a range of 0.146·η of the input frequency, so the floor needs η ≈ 0.20, I4 ≈ 3·I0; even a tail current in ideal narrow pulses gives I4 → 2·I0, η ≤ 0.13, about 0.45 GHz | hand analysis; the divider's model figures |
| cause, cs quadrature | the injected 4f current is common to both pairs; the stronger it is the further it pulls I and Q off quadrature toward antiphase, where both pairs' 2f currents add at cs: −110° with 16 µm, −143 … −180° with 48 µm; halving the 2f resonator's inductance left one point within 10° of quadrature | A, C, D; the locked runs' Q − I |
| fix | none within this topology and power: the variant stops at its core bench, as its plan says for injection under the floor. Its rows stand in signoff/pending with these figures; the direct injection is listed for the specification's owner as a departure to decide on (d4_injection) | — |

## 22. A 14 ns edge search read a slipping input as locked

The lock runs were cut from 16 to 14 ns where the figures did not move (meas/lockrun.py);
the edge search was judged the same way:

| | finding | run |
|---|---|---|
| failed | over 12–14 ns, 22.523 GHz in band 1 drifted 3.9° and read locked; over 14–16 ns the same run drifted 24°, unlocked. The search's next step would have left 22.533 GHz, band 1's low edge at tt, for 22.523 GHz or lower; 24.070 GHz read locked over 10–12 ns and slipping after | edges at tt, 16 ns, judged at 12, 13, 14 and 16 ns from its own runs (development run) |
| cause | just outside an edge the phase slips slowly, and a 2 ns window can fall on the slow part of a slip | |
| fix | lock runs 14 ns (op235, lockgrid, the kicks of quadkick); edge searches and the model's Verilog-A runs keep 16 ns (meas/lockrun.py, EDGE_STOP); at tt and slow_hot no figure of op235, lockgrid or the kicks moved by more than 0.05°, 2 mV or 0.05 mW | op235, lockgrid and quadkick at tt and slow_hot, 16 ns runs judged at 14 ns; op235 at tt run at 14 ns reads the same to four digits |

## 23. A 2 ps maximum step moved the oscillators' frequency

| | finding | run |
|---|---|---|
| failed | with a 2 ps maximum step (1 ps before) the free-running f0 fell 57–74 MHz in every band at tt, and the model's edges 87–163 MHz; op235's swing fell 2.9 mV at slow_hot, and its two runs took 250 CPU-s against 176 at 1 ps | model at tt; op235 at tt and slow_hot; development copies with the step changed |
| cause | the truncation error holds the step near 1.1 ps (median 1.18 ps with a 2 ps limit: 13,177 points against 16,162), so few points are saved, while the longer steps taken shift the free-running frequency. If that shift goes with the step squared, 1 ps keeps about a quarter of it; not measured | |
| fix | every transient bench keeps its 1 ps maximum step | |

## 24. Supply power spread 24.6–27.3 mW over mismatch, its median 0.66 mW over nominal

Every tail (core, injection amplifier, buffers, detector) is built of the 4u/0.4u bias unit
and copies vbn; vbn comes from the pin through xrb (the pin diode), xpb (master 1's bottom),
the PMOS masters and xnb (three units). op235 measures each block group's supply current
since commit c9c03cd (section 8 of the datasheet).

| | finding | run |
|---|---|---|
| failed | op235 at tt over the 30 samples: 24.59–27.27 mW, median 25.78, σ 0.81 mW, 11 samples over the 26 mW limit, against 25.12 mW at nominal; the groups move together (σ core 0.219, inj 0.195, buf 0.239 mA) | op235, tt, 30 samples, `signoff sim` at commit c9c03cd (the sign-off run's figures to the digit) |
| cause: spread | the chain's draws: xrb and xpb, single units (σVt 3.08 mV), 138 and 130 µW/mV, so 425 and 402 µW of power σ each; xnb (1.78 mV) 233 µW; the vbn booster's quarter-unit sense and reference 21 µW/mV each, 128 and 131 µW; the sum 0.68 mW. With mismatch in the bias block alone σ 0.79 mW, in every other block alone 0.045 mW | threshold sensitivities, tt; power deck, groups with `mm_ok=0`, 30 seeds |
| cause: median | two parts. The vbn booster sat at its knee: it sourced 1.5 µA at nominal, and a 15 µA sink on vbn (the line 5 % short) moved the tails only 3.5 %, as the booster gave 4.4 µA more; it lifted every short draw of the line and could not lower a long one. Over 300 draws the power deck's mean sits +0.28 ± 0.045 mW over nominal (median +0.22); with the booster's threshold at × 0.75 (off until the line is 15 % short) +0.08 ± 0.04; the chain's draws alone (the rest `mm_ok=0`) −0.02 ± 0.04. The rest of the 0.66 mW is the sign-off's 30 draws themselves: the power deck's mean over seeds 1–30 is +0.60 mW against +0.28 over 300, two standard errors (0.14 mW) of a 30-sample mean | power deck, 300 seeds, tt; power deck with a sink on vbn |
| fix | xrb and xpb 12u/1.2u in three fingers: 9 unit areas at a unit's W/L, the same current density. At 1.2u a device sits 70 mV under a unit at equal current, so every copy of the pin is 1.2u long too, its width set for its old current at tt: master 2 (xp2b) 5.35u (6u read 11 % over), xsr 1.4u, the booster's reference xbrb 2.7u (3u read 12 % over); the vbm replica's bottom xmb copies vbn instead. The booster's threshold × 0.75 (xbsp 1.5u): under 1 µA until the line is 14 % short | power deck; commit e5883b7 |
| result | op235 at tt over the same 30 samples: 24.57–26.32 mW, median 25.18, σ 0.45 mW (0.55 ×), 2 samples over 26 mW; power deck, 300 seeds: σ 0.78 → 0.40 mW (0.51 ×), mean +0.28 → +0.03 mW, 5–95 % −0.88 … +1.69 → −0.61 … +0.72 mW; sensitivities' sum 0.68 → 0.37 mW, xnb now the largest term (268 µW) | op235, tt, 30 samples, `signoff sim` of the circuit of commit e5883b7 (run before its booster comment was reworded); power deck; threshold sensitivities |
| rejected | xrb, xpb and every copy of the pin at 8u/0.8u: the copies read +0.3 … +11 % over the corners (master 2 +6 … +10 %, vcp +11 … +26 mV); 16u/0.4u (a quarter of the density): iref −147 mV, vcp +45 mV; the copies of the pin moved to vbn: master 2 on vbn did not start at slow_cold (vcp held at 0.59 V for 6 ns, the pin rose to 1.6 V, 45 mW at 11 ns), xsr on vbn let vbc overshoot 21 % (tt) and 25 % (fast_cold) | power deck at the four corners; 16 ns runs; stability, development runs on the changed block |
| cost | the copies of the pin hold their currents at tt; over the corners master 2 reads 0.98–1.04 and xsr 0.95–1.08 of before, so at nominal vcp moves −5.3 … +6.7 mV and vbc −6.3 … +5.1 mV; vbn and vbm stay within 0.9 mV, the tails within 0.5 % (0.7 % in op235 at slow_hot; tables below). The pin line carries eight times the gate area | power deck at the four corners |

The xnb term is what remains: three units at a unit's density, copied by every tail, so its
area grows only with the line's 300 µA (or in another geometry, which the tails would no
longer copy at every corner).

Nominal runs at the four corners, before (commit c9c03cd) and after (the circuit of commit e5883b7), each
from `signoff sim` of op235 and stability (no samples):

| figure | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| power_mw, before | 25.123 | 22.530 | 27.457 | 22.648 |
| power_mw, after | 25.127 | 22.656 | 27.396 | 22.681 |
| i_core_ma, before / after | 6.696 / 6.708 | 6.404 / 6.450 | 6.986 / 6.970 | 6.370 / 6.385 |
| i_inj_ma, before / after | 5.544 / 5.547 | 5.342 / 5.362 | 5.662 / 5.666 | 5.351 / 5.367 |
| i_buf_ma, before / after | 7.528 / 7.542 | 6.920 / 6.967 | 7.928 / 7.918 | 7.052 / 7.061 |
| i_seq_ma, before / after | 0.305 / 0.284 | 0.272 / 0.273 | 0.315 / 0.293 | 0.286 / 0.268 |
| i_bias_ma, before / after | 0.676 / 0.671 | 0.652 / 0.649 | 0.697 / 0.692 | 0.632 / 0.639 |
| bias_overshoot_pct, before | 2.10 (vbt) | 3.06 (vbc) | 2.00 (vbt) | 6.55 (vbc) |
| bias_overshoot_pct, after | 1.54 (vbt) | 2.55 (vbc) | 0.20 (vbn) | 6.76 (vbm) |

The detector's 20 µA at tt, fast_cold and slow_cold is its second stage: its quarter-unit
sink conducts from xmp3 only while the bit reads 0, and the bit reads 1 after the change
where it read 0 before (the core's start, below); at slow_hot it read 1 in both. The bias lines at nominal, power deck (V; the
tails' currents in % of before):

| corner | vbn | vbc | vbm | vcp | iref | tails |
|---|---|---|---|---|---|---|
| tt | 0.5557 → 0.5557 | 0.9597 → 0.9570 | 0.8133 → 0.8132 | 0.9433 → 0.9400 | 0.5551 → 0.4857 | −0.16 … −0.03 % |
| slow_hot | 0.6071 → 0.6079 | 0.9703 → 0.9640 | 0.7310 → 0.7318 | 0.9577 → 0.9524 | 0.6105 → 0.5376 | +0.06 … +0.45 % |
| fast_cold | 0.5115 → 0.5111 | 0.9368 → 0.9419 | 0.8845 → 0.8839 | 0.9183 → 0.9210 | 0.5092 → 0.4406 | −0.30 … −0.09 % |
| slow_cold | 0.6129 → 0.6131 | 0.9981 → 1.0022 | 0.6372 → 0.6378 | 0.9792 → 0.9859 | 0.6159 → 0.5331 | +0.10 … +0.29 % |

Also measured on the changed circuit, at the four corners (`signoff sim`, commit e5883b7):
startup 4 of 4 bands everywhere (smallest 709.9 mV, band 0 at slow_cold); quadkick's
quad_kick_ip within 0.24° and sequence_match 1 at every corner, skew_phase_err 30.7° at tt
(still missed, signoff/pending). At the crossings of doc/corners.md, stability's deck on the
power deck's netlist: bias_overshoot_pct 3.77 % at ss with bcs passives and 0.51 % at ff
with wcs passives (6.91 and 2.16 % before).

Which sequence a start picks moves with any change to the netlist (section 18), and this
one moved it. op235 now starts the core in the normal sequence at nominal at every corner
(core delta −89.8° at tt; +90.1° before) and reversed in 13 of the 30 samples (30 before);
the delivered sequence is 1 in all of them. With tied_select applied, op235 at tt still
starts reversed (+90.1°) and seq_235 reads 0 (development run on a patched copy), so the
fault stays caught by seq_235. The 17 samples whose start turned moved their quadrature
error, the 13 that kept it did not (correlation 0.999): quad_phase over the 30 samples reads
−3.88 … +3.74° (σ 1.27°) against −5.16 … +5.07° (σ 1.71°), a property of which sequence each
sample starts in, not of the bias. quadkick's two kicks now leave the core in one sequence
at tt, slow_hot and fast_cold (both −89.8° at tt), in opposite ones at slow_cold only
(quadkick at the four corners, commit e5883b7; signoff/pending, seq_starts). The CI run
of commit 15ae99d confirms both: quad_phase −3.88 … +3.74° (σ 1.27°), and the kicks as above.

The bias lines now settle later after the supply ramp: in the divide-by-four variant's core
bench at slow_hot the core current was 0.3 mA at 2 ns and 2.8 mA only near 7 ns, and its
tank swing 26 mV at 8 ns, where before the change the core had started by 3–4 ns (d4core's
free-running runs, slow_hot, the CI run of 15ae99d against the development runs of section
21). The divider's rows did not move with it (startup at least 710 mV at 10 ns; lock_tt
0.025°); the variant's free-running runs were lengthened from 8 to 12 ns (meas/d4core.py).
Why the settling slowed (the vbn booster's lower threshold, or the longer copies of the pin)
was not traced.

## 25. Quadrature on the drawn core: its stiffness, the devices behind σ, three attempts

The target of design review D15 is σ ≤ 1.0° and |mean| ≤ 0.3° over 100 samples of a seed
other than the sign-off's. The runs below are `make quad100` (op235 at tt, 100 samples of
seed 7, `signoff sim`) and meas/quadsens.py (`make quadsens`): edited copies of the op235
deck that `signoff sim ... op235 --corner tt --samples 0` writes, extracted core included,
each run's core_delta_deg (Q − I of the core, −89.78° at nominal). A skew scales the
inductors of one tank (both nodes); a threshold step is a source in series with the gate
(+ raises |Vt|); a length step lengthens one instance; a sample takes the kit's mismatch
libraries and `.option seed=k`, as signoff's sample k (seed 1 reproduces the sign-off's
sample 1, 0.8196°); a group runs with `mm_ok=0` on every other kit device. All on the
design of commit c4aca43 (quadsens committed at 8b994ec), development runs of 2026-12-21.

**25.1 The stiffness S is linear.** Change of core_delta_deg at 23.5 GHz, band 1:

| skew of the tank's inductance | −0.2 % | −0.1 % | −0.05 % | +0.05 % | +0.1 % | +0.2 % |
|---|---|---|---|---|---|---|
| I tanks | −2.42° | −1.20° | −0.60° | +0.60° | +1.19° | +2.37° |
| Q tanks | +2.43° | +1.21° | +0.60° | −0.60° | −1.19° | −2.37° |

S = 1.20° per 0.1 % at each step (the review's 1.32° was before the bias change of section
24). 1 fF more on ip moves +1.47°, on qp −1.47°, on both nodes of a tank ±2.90°.

**25.2 S across band 1 follows the injection's angle and the amplitude it sets.** Q tanks
−0.1 %, band 1's edges at tt 22.523–24.063 GHz (edges, CI run of 15ae99d). The angle is the
LO's 2f phase (gp − gn) against the tanks' sum phase (φI + φQ); 180° is the injection in
phase with the oscillation:

| input | place in the range | S | amplitude (I, a side) | LO against φI + φQ | cs at 2f |
|---|---|---|---|---|---|
| 22.75 GHz | 0.15 | 0.88° | 418 mV | 143° | 7.9 mV |
| 23.0 GHz (reversed start) | 0.31 | 1.24° | 442 mV | 168° | 0.5 mV |
| 23.25 GHz | 0.47 | 1.43° | 446 mV | 189° | 7.3 mV |
| 23.5 GHz | 0.63 | 1.21° | 436 mV | 209° | 0.4 mV |
| 23.75 GHz (reversed start) | 0.80 | 0.94° | 416 mV | 230° | 7.6 mV |
| 24.0 GHz | 0.96 | 0.75° | 373 mV | 260° | 0.3 mV |

The core is least stiff where the LO is in phase with the oscillation (near 0.45 of the
range), where the injection adds most to the amplitude, and stiffest near the edges. The
mixers hold φI + φQ to the LO and exert no pull on φQ − φI (section 8); the difference is
held by the pairs' hand-over of the tail current, a current set by the tail, while the
current a detuned tank needs grows with its amplitude. At 23.5 GHz, levers that set the
amplitude moved S with it (quadsens, set lever):

| lever at 23.5 GHz (deck edits, not the design) | amplitude | S |
|---|---|---|
| none | 436 mV | 1.21° |
| core tail 7 mA (70 units) | 472 mV | 1.46° |
| tail 5.5 mA; 5 mA | 415; 391 mV | 1.11°; 1.07° |
| 3, 2, 1.5 kΩ across each tank | 401, 383, 365 mV | 1.03°, 0.99°, 0.97° |
| tail 5 mA and 3 kΩ | 352 mV | 1.00° |
| 2f resonator 150, 200, 250, 300, 550, 1600 pH (400 pH drawn up) | 436 mV | lost, 1.83°, 1.21°, 1.12°, 1.38°, 1.86°; 100 pH: I and Q in phase |
| a common-mode-only load on each tank, 50 (200) Ω with 1 pF | 436 mV | 1.08° (1.18°) |
| 300 pH resonator, tail 5 mA and 3 kΩ | 353 mV | 0.97° |

Under about 400 mV S stops falling (0.97–1.07°), while the range's edges reach 0.75° at
373 mV: the angle acts beyond the amplitude, most likely through the reactive part of the
injection, which each tank takes in proportion to the other's amplitude (not isolated). The
cs node carries 0.3–8 mV at 2f, with no pattern in S: ruled out as the cause.

**25.3 The devices.** One device at a time at 23.5 GHz (the fingers b–h of each group by
symmetry), and each device's own capacitance: the device alone driven by the tank, gate
and cs waveforms of the nominal run (DC and six harmonics), its current at f in quadrature
with each tank node's voltage, before and after the step; the prediction is that change
times 1.47° per fF:

| step | change of Q − I | predicted from its capacitance | reading |
|---|---|---|---|
| pair device XNI1a (4 µm) +5 mV | −0.11° (XNI2a −0.11°, XNQ1a, XNQ2a +0.11°) | −0.014° (in −0.012 fF, ip +0.002 fF) | not capacitance: its negative conductance on ip moves 11.7 µS of 638 µS, the hand-over itself |
| the same +2 nm | +0.13° (XNQ −0.13°) | +0.115° (in +0.052 fF, ip +0.027 fF) | capacitance |
| mixer device XPM1a +5 mV | −0.14° (XPM2a +0.13°, XPM3a −0.13°, XPM4a +0.14°) | −0.143° (ip −0.044 fF, qp +0.053 fF) | capacitance, moved from one tank to the other |
| the same +2 nm | −0.11° (XPM2a, XPM4a +0.11°, XPM3a −0.11°) | −0.088° (ip −0.008 fF, qp +0.052 fF) | mostly capacitance |

Nulling (design review D16): with XNI1a +5 mV applied, I tanks +0.05 % read −89.29° and
−0.05 % −90.49°, so the skew that brings core_delta back is +0.0092 % on I (−0.0092 % on
Q, from the Q runs); for XPM1a +5 mV +0.0117 %. Both are the change over S, as S is linear.

Superposition: eight draws of every pair and mixer device's threshold and length at the
kit's σ (quadsens, set superpos, one run each) read the sum of the single-device changes
above to slope 1.01, correlation 0.999. The linear model holds for the core at nominal.

Kit's σ an instance (2 × 2 µm, m = 2): NMOS threshold 5.41 mV, PMOS 3.05 mV, length 2 nm
whatever the width. The core's budget, √N × change per σ: pairs' threshold 0.67°, pairs'
length 0.74°, mixers' threshold 0.40°, mixers' length 0.54°: 1.20° together.

**25.4 The ranking on the extraction** (the sign-off's 30 seeds, one group's mismatch left
in, phase_err_deg): pairs σ 0.90°, mixers 0.79°, buffers and detector 0.50°, bank switches
0.09°, MIMs 0.05°; root sum of squares 1.30° against 1.27° with all in (sign-off run of the
CI of 15ae99d). The pairs still lead, their threshold and length about equally.

**25.5 Gradient.** Every I-pair device's threshold 1 mV higher moves −0.35°, every Q-pair
device's +0.35°: a gradient that leaves the I and Q pairs 1 mV apart moves 0.35°, under the
1° per mV at which the plan re-places the pairs; they stay where they are.

**25.6 100 samples of another seed.** `make quad100` (seed 7, samples 70001–70100):
phase_err_deg mean +0.276°, σ 1.785°, −4.44 … +4.26°, mean ± 3σ −5.08 … +5.63°: quad_phase
would fail this draw. The sign-off's 30 draws read σ 1.27°: a 30-sample row passes in 0.9 %
of draws at σ 1.785° and mean 0.28° (a tally of 200 000 normal sets). 34 of the 100 start
reversed (σ 1.65°, mean +0.08°), 66 normal (σ 1.85°, mean +0.38°). That σ is 1.32 times the
budget of 25.3 with the buffers' 0.5° added (1.35°); the linear model holds at nominal, so
the excess comes from the samples' other draws or their state, not found. With mismatch in
the pairs and mixers alone, seeds 70001–70030 read σ 1.49° (quadsens, set group), the
seeds 1–30 1.20° (25.4, the two groups' root sum of squares).

A trap of the ranking runs: the kit draws a device's mismatch with agauss(…, mm_ok), and
agauss with a zero sigma returns the nominal value without taking a random number (an
ngspice deck of two agauss sources, seed 5: the second draws the first's number once the
first's sigma is 0). So `mm_ok=0` on one group moves every later device to other draws:
group runs are other samples, not the same samples with some draws removed. Their σ are
sound estimates; sample-by-sample comparisons are not (core alone against all in on seeds
70001–70030: correlation 0.01).

**25.7 Three attempts**, on the cause 25.2 shows (the current a skewed tank needs against
the tail's hand-over), each as deck edits judged on its single-device changes first and
then on the 100 seeds of quad100 (quadsens, set mc, the same seeds, so paired):

| attempt (deck edits at 23.5 GHz) | amplitude; swing at tt | S | XNI1a +5 mV; +2 nm | XPM1a +5 mV; +2 nm | core budget | 100 seeds of quad100: mean; σ; mean ± 3σ | same start as quad100 |
|---|---|---|---|---|---|---|---|
| none (the design) | 436 mV; 358 mV | 1.20° | −0.11°; +0.13° | −0.14°; −0.11° | 1.21° | +0.28°; 1.785°; −5.08 … +5.63° | — |
| 1. 300 pH resonator, tail 5 mA, 3 kΩ across each tank | 353 mV; 339 mV | 0.97° | −0.10°; +0.10° | +0.09°; +0.07° | 0.94° | +0.29°; 1.337°; −3.72 … +4.30° | 27 of 100 |
| 2. 2 kΩ across each tank | 383 mV; 347 mV | 0.99° | −0.10°; +0.11° | −0.11°; −0.08° | 1.01° | +0.20°; 1.471°; −4.21 … +4.61° | 96 of 100 |
| 3. tail 5 mA (50 units) | 391 mV; 350 mV | 1.07° | −0.09°; +0.12° | +0.12°; +0.09° | 1.04° | +0.32°; 1.442°; −4.01 … +4.64° | 29 of 100 |

Attempt 2 kept the start of 96 samples, and its errors follow quad100's sample by sample
(correlation 0.99): σ fell by 0.82, the ratio of the two S (0.99° against 1.20°). The
device changes of attempts 1 and 3 were read on a core that started reversed: there
the mixers' changes turn sign against the pairs', which is why a sample that changes its
start changes its error (section 24). The attempts keep every kit device, so each sample
draws the same numbers as in quad100; the change moved the start of many samples.

**25.8 Bound.** For this topology (one shared node holding φQ − φI, the mixers holding
φI + φQ) at this power, every lever tried leaves two terms where they are: the stiffness
stops near 1.0° per 0.1 % at 23.5 GHz (0.97–1.07° for amplitudes of 352–401 mV), and the
pairs' threshold path, which moves the hand-over and not a capacitance, stays at 0.018–0.022°
per mV. With the kit's σ the core's linear budget is then no less than the best attempt's
0.94°, 1.06° with the buffers' and detector's 0.50°, and the samples read about 1.3 times
the linear budget (25.6): σ near 1.3° over 100 samples, as attempt 1 reads (1.337°). At that
ratio the target's 1.0° needs a linear budget near 0.77° with the buffers', near 0.6° for
the core: of attempt 1's terms (pairs' threshold 0.61°, pairs' length 0.57°, mixers'
threshold 0.27°, mixers' length 0.34°) both pair terms gone, or every term at 0.65 of
itself. Pairs of four times the area would halve the threshold term only; at 32 µm the
shared node's capacitance already costs amplitude, and wider or longer pairs were less
stiff on the core bench (section 11: 48 µm 0.82°, L = 0.2 µm 0.99°, against 0.62°). The
length term is the kit's 2 nm an instance whatever its width, so it falls with the number
of instances a device is drawn as (single fingers would take it down √2), which the same
fingers in silicon do not see; the instances stay as drawn, two fingers each. Reaching the
target needs another quadrature mechanism than the shared node, outside the
specification's topology, or a trim. The best attempt is not built into the design: it
moves the tail (drawn), the 2f resonator and adds two resistors, and every row at every
corner would have to be rerun on it; it stands in signoff/pending (quad_target) as the
next step.

**25.9 The samples' excess** (issue 17). Why quad100 reads σ 1.785° against the 1.35° of
25.6 (the core's linear budget of 25.3 plus the buffers' 0.5°). Runs on the design of commit
7277566, development runs of 2026-12-22; quadsens sets on the base that `make quadsens`
writes (`signoff sim signoff/addivq.toml op235 --corner tt --samples 0`):

- R1: `make quad100` (op235 at tt, samples 70001–70100 of seed 7; run as its `signoff sim`
  line with `-j 3`); R6: `meas/quadsens.py build/quad100 --set stats` on it.
- R2: `meas/quadsens.py BASE build/quadsens/muw --set muw`: every term of the eight devices of
  25.3 at the kit's σ, and S. A mobility step runs the device on a copy of the kit's nominal
  subcircuit with factuo the step's factor (the copy at factuo 1 reads the base to the
  digit); a width step is w + 4 nm on the instance, its as and ad kept, as the kit's draw
  keeps them.
- R3: `--set muw --lever qearly` (also `qlate`, `kickqn`) `--only '_base$'`: a second kick into
  qp 21 ps before or after the one into ip, or a negative kick into qp alone.
- R4: `--set draws --seeds 70001-70100 --sens build/quadsens/muw --samples build/quad100`:
  R1's own draws of the 56 pair and mixer instances, printed by ngspice's `show` from R1's
  decks (which run nothing), against the sum of R2's single-device terms (fingers b–h take
  finger a's, as in 25.3; in the reversed start the mixers' terms turned, as in 25.7).
- R5: `--set group --lever bufseq --seeds 70001-70024` (buffers and detector alone, stopped
  at 24 samples for time); R7: `--set group --lever core --seeds 70001-70015` and R4 on it
  (`--lever core --samples build/quadsens/groupcore`: the draws read from R7's own decks,
  `mm_ok=0` included, so the trap of 25.6 does not apply).

The kit's draw (sg13g2_moslv_mod_mismatch.lib, sizes in sg13g2_moslv_mismatch.lib) of a
2 µm × 0.13 µm instance with m = 2 (m·w·l 0.52 µm²): delvto σ 3.9 (NMOS) and 2.2 mV (PMOS)
over √(m·w·l), so 5.41 and 3.05 mV; factuo σ 0.5 % and 0.33 % over √(m·w·l), so 0.69 and
0.46 %; w σ 4 nm and l σ 2 nm whatever the area. Degrees are core_delta_deg (the core's
Q − I) unless marked "output" (phase_err_deg).

| term | figure | run |
|---|---|---|
| pairs' mobility | XNI1a +1σ +0.0186°, −1σ −0.0186°, +4σ +0.0186° a σ; XNI2a the same, XNQ −0.018 … −0.019°; over the 32 pair instances 0.105° | R2 |
| pairs' width | XNI1a +0.0377° a σ (linear to 4σ), XNQ −0.038°; 0.213° | R2 |
| mixers' mobility | XPM1a +0.0208° a σ (linear to 4σ), XPM2a, XPM4a −0.020 … −0.021°, XPM3a +0.020°; over 24 instances 0.102° | R2 |
| mixers' width | XPM1a +0.0107° a σ; 0.053° | R2 |
| the kit's own threshold (delvto +5 mV) against the gate source | XNI1a −0.105° (source −0.110°), XPM1a −0.137° (−0.136°) | R2 |
| core's linear budget | 1.212° from the terms of 25.3, re-run (pairs' threshold 0.673°, length 0.747°, mixers' 0.406°, 0.542°); 1.241° with mobility and width | R2 |
| output against core | the output moves 1.107 × the core's change over the 44 steps of R2 (1.05–1.16 each); over R1's samples 1.14 × (normal start) and 1.18 × (reversed), correlation 0.997. The core's budget at the output is 1.37°, not 1.20° | R2, R1 |
| buffers' and detector's own phase, same samples | output − 1.107 × core change: σ 0.16° (normal), 0.17° (reversed) | R1 |
| buffers and detector alone | core σ 0.35° (their load on the tanks), output σ 0.56° (0.20° not following the core); 10 of 24 start reversed | R5 |
| seed 7's draws on the linear model | σ 1.455° (66 normal), 1.239° (34 reversed), 1.384° pooled, against 1.241° at the kit's σ: a high draw (1.12 ×; a 100-sample σ is known to 7 %) | R4 |
| the samples against their own linear sum | slope 1.03 (normal), 1.01 (reversed), correlation 0.93, 0.90; no curvature (quadratic term 0.018 a degree; the rest uncorrelated with the sum's square, r 0.08) | R4 |
| rest: the core's change outside the pairs' and mixers' linear terms | σ 0.61° normal, 0.62° reversed (0.59°, 0.62° with each group and kind refitted); uncorrelated with the core, buffer and bias currents and the swing (\|r\| < 0.09); kurtosis 0.5, largest s70015 −2.01° (its change −3.52°, the sum −1.51°) | R4 |
| rest with only the pairs and mixers drawn | σ 0.062° (7 normal), 0.041° (8 reversed), slope 0.98, correlation 0.999: the 56 instances' linear sum, fingers b–h as a, is exact | R7 |
| start (b) | core σ 1.62° normal, 1.40° reversed; the same samples' linear sums 1.455°, 1.239°, rests 0.61°, 0.62°: the two sets differ by their draws, not by their start. No kick reverses the nominal start (all −89.78°) | R1, R3, R4 |
| tails (d) | output kurtosis −0.34 (normal −0.16, reversed −0.67); the largest, s70059 (−4.44° output), is linear: core −4.17°, its sum −4.20° | R6, R4 |

Rebuilt: 1.15 × √(1.384² + 0.615²) = 1.74°, with the 0.16° own phase 1.75°, against
1.785°. Of the ratio 1.32: 1.11–1.15 is the output's gain over the core (25.6 set a budget
in the core's degrees against the output's), 1.12 is seed 7's draw, 1.10 the rest (0.61° in
quadrature) and 1.02 mobility and width.

The excess is not in the kit's mobility and width (1.212° → 1.241°), not in the start, and
not in samples that leave the linear model: each sample follows its own draws' linear sum
with slope 1.0, no curvature and no heavy tail. It is the output's 1.11× gain over the core,
seed 7's high draw, and a 0.61° term outside the pairs' and mixers' linear terms, about
0.35° of it the buffers' and detector's load on the tanks (R5); the other √(0.61² − 0.35²)
≈ 0.50° is in devices that no group of 25.4 holds (the injection amplifier, the bias, the
core's tail; switches and MIMs read 0.09° and 0.05° there), not yet split. No device-size
lever of the core reaches the target with that term in: at the output it alone is
1.11 × 0.61 = 0.68°, half the variance of the 1.0° target before any pair or mixer term.
The lever for the redesign (5 mA tail, 3 kΩ across each tank, 300 pH resonator, trim) is
the trim: every term found is static and linear, so one tank-skew trim a part (design
review D16) nulls the pairs', mixers', buffers' and rest terms together at its frequency
and temperature. Budget it at the output: attempt 1's samples span −3.72 … +4.30° (mean
± 3σ, 25.7), and the output moves 1.107 × 0.97° per 0.1 % of one tank's inductance there,
so the range is about ±0.40 % (±0.42 % for the design's own samples, −5.08 … +5.63° at
1.33° per 0.1 %).

## 26. The best attempt built and drawn, and the I/Q phase trim

The design of issue 17: the core tail at 5 mA (50 bias units), 3 kΩ of rppd across each
tank (XRI, XRQ), the 2f resonator at 300 pH, and the trim units: on each tank node four
binary units, MIM m from the node to a, MIM a from a to vss, an NMOS switch from a to vss
(a step is m²/(m + a); bit k scales every area and the switch by 2^k). Drawn in the core
(doc/floorplan.md, 5 and 5.1). The runs below are development runs of 2026-12-22, each
named by its bench; "deck edits" are meas/quadsens.py's edits of the old design's op235
deck (commit 7277566's extraction) with the new devices added in the deck.

**26.1 The trim's fixed load took band 1 off 23.5 GHz.** With the units at their first
sizes (a 2.1 fF m behind 16 fF) the free-running 2f at tt fell from 23.32 to 22.56 GHz,
and 23.5 GHz no longer locked in band 1 (deck edits, injection off). Cause: fifteen units'
series load, about 27 fF on each tank node, against 408 fF in all. Fix: the fixed tank
MIMs from 36 fF to 4.3 fF (1.64 µm). Band 1 at tt: 22.406–23.922 GHz, 23.5 GHz at 0.72 of
it (edges at tt, extracted core; the old core: 0.63), under the nearest-centre bound near
0.72 that band 2's centre sets; edge_match 115.8 MHz. With the fixed MIMs of 26.4 (0.9 fF
more on each node): 22.377–23.898 GHz, 0.74, 115.2 MHz (edges at tt, commit b0ffdc1);
band 1's model centre 23.17 GHz against band 2's 24.06 (CI run of 3f4924e), so band 1
stays the nearest.

**26.2 The first bit sizes stepped 0.67° and bit 0 read small.** Bit weights at tt 0.417,
0.928, 2.018, 3.980° (trim at tt, first extraction): the step from code 7 to 8 was 0.67°,
over trim_step's 0.55°. Cause: the extraction adds 0.61–0.78 fF between each m's plates
whatever its size (layout, doc/floorplan.md 5.1), and node a's switch junction does not
scale with the MIM: the small bits' ratio m : a moved. Fix: a of bits 0 and 1 to 3.72 and
4.69 µm from the measured weights; then 0.525, 1.008, 2.018, 3.976° (trim at tt), and on
the final extraction (fixed MIMs of 26.4) 0.509, 0.979, 1.963, 3.870° (Q −0.507, −0.976,
−1.956, −3.855°), steps 0.417–0.509°, monotone, span +7.11/−7.08°, ends within 0.21° of
their bits' sum (trim at tt).

**26.3 In band 1 at slow_cold the span fell under ±6°.** +5.6 and −5.25° at slow_cold in
band 1 (deck edits, a-MIMs a step smaller): 23.5 GHz sits high in band 1 there, where S is
least, at 0.71 of tt's slope, the case of design review D21 at slow_cold rather than
slow_hot. By the specification's definition of op235 (the range whose centre lies nearest)
23.5 GHz belongs to band 2 at slow_cold and slow_hot (model centres of the sign-off run of
commit 95d34e5: band 1 22.95, band 2 23.77 GHz at slow_cold). Fix: the trim bench runs the
home band at each corner (band 2 at slow_hot and slow_cold): +7.9 and −7.85° at slow_cold
in band 2 (deck edits). No fifth bit: at 0.55° a step, four bits span 8.25° at tt.

**26.4 MIMs under 2.5 µm failed TM1.a.** With the fixed MIMs at 1.45 µm the kit's DRC
found 12 TopMetal1 width errors and 8 off-grid edges at their tabs: the PCell's top plate
of a small MIM is narrower than 1.64 µm, and the tab began at the MIM's centre. Fix: the
tab covers the whole MIM, and the sizes are on the 10 nm grid (1.64 and 1.71 µm).

**26.5 tied_select was no longer seen by seq_235.** After the redesign op235 at tt starts
the core in the normal sequence (core delta −90.02°, op235 with no samples), where a tied
select delivers the right sequence. Cause: which sequence a start picks moves with the
netlist (sections 18 and 24). Fix: the fixture's forced start (half the input into the
tanks in either sequence to 3 ns, gone by 3.5 ns) and the bench seqforce, code 0 in either
forced start; the row seq_forced needs both to deliver Q lagging I, and the fault is aimed
at it: with the patch applied seq_forced reads 0 (seqforce at tt, development run), 1
without.

**26.6 The I/Q offset at code 0.** With equal fixed MIMs on I and Q the redrawn core read
+0.78° at code 0 (trim at tt), the layout's own offset (section 18 found 0.22 fF on the old
core). Fix: the Q MIMs 0.36 fF larger (1.71 against 1.64 µm): −0.15° (trim at tt; op235 at
tt with the kick −0.15° too).

**26.7 100 samples of seed 7 on the built design.** `make quad100` (op235 at tt at code 0,
samples 70001–70100; doc/quad100.txt, recorded by meas/quadstat.py at commit bf9ec0f, whose
netlists are those of 085e312): mean −0.33°, σ 1.346°, mean ± 3σ −4.36 … +3.71°, a yield of
99.6 % on ±4°, and a 30-sample row that passes in 27.5 % of draws (before: σ 1.785°, 1.0 %).
The deck edits of attempt 1 read σ 1.337° on the same seeds (25.7): built and drawn, the
attempt keeps its figure. Issue 17's target, mean ± 3σ within ±4°, is missed by 0.36° on the
low side; quad_target stays pending. The sign-off's own 30 samples read σ 1.23°, −3.94 …
+3.46° (op235 at tt, development run of the same design). Trimmed, ten samples in both starts
read −0.95 … +0.91° (trimres; design review D22).

## 27. 22.0 GHz locked in no band with fast devices at 85 °C

| | finding | run |
|---|---|---|
| failed | with ff devices and bcs passives at 85 °C, 22.0 GHz locked in no band: 6 of 7 grid inputs at 1.14 V and at 1.26 V, 22.0 GHz drifting 166.7° and 166.4° in band 0 and 422–1012° in bands 1–3; band 0's lower edge lay near 22.15 GHz (22.1 GHz drifted 157°, 22.2 GHz locked, both started in quadrature at 1.26 V) | lockgrid at fast_cold with temp 85 (row lock_grid_ff_hot), development run of commit 1aae146; the edge from the runs of issue 26 |
| cause | band 0 runs at its highest there (free-running 11.42 GHz, as at fast_cold) while heat weakens the injection: the mixer gates swing 574 mV at 85 °C against 671 mV at −40 °C (locked at 22.4 GHz in band 0), and the range below band 0's centre shrinks from about 1.1 to about 0.7 GHz. The limits file's four corners pair ff with −40 °C only, and the crossings of doc/corners.md ran op235 alone | the runs of issue 26 |
| fix | band 0 placed lower: the t2 units, on in band 0 alone, from 5.53 to 6.15 µm (46 to 57 fF a MIM), 2.5 % more tank capacitance in band 0; the unit's 18 µm slot holds the larger MIMs, and the core keeps its outline | core sign-off (DRC clean, LVS match, core_start 607.7 mV at fast_cold) |
| result | at ff, bcs, 85 °C: 7 of 7 at both supplies, 22.0 GHz in band 0 with a drift of 0.22° (1.14 V) and 0.19° (1.26 V); band 0's lower edge there lies between 21.8 GHz (drift 48° at 1.26 V, 66° at 1.14 V) and 21.9 GHz (locked, 0.9° and 1.2°). At the four corners 7 of 7, smallest swing 304 mV (slow_hot); 22.5 GHz now locks in band 1 at fast_cold too | lockgrid at fast_cold with temp 85 and at the four corners, band 0 runs at 21.8 and 21.9 GHz with lockgrid's deck; development runs of this change |
| cost | range_overlap at slow_hot, bands 0 and 1, from 450 to 181.6 MHz (model 21.28–22.39 against 22.21–23.51 GHz), now the smallest overlap; range_width there 1.113 GHz (band 0; 1.18 before). The other ranges moved 30–60 MHz down with the larger off units (band 1 at tt 22.30–23.97 GHz, was 22.33–24.01). The covered span reaches 21.47 GHz at tt (union_lo met at every corner). Over mismatch, 100 samples of seed 7: mean −0.32°, σ 1.359°, mean ± 3σ −4.39 … +3.76°, a 30-sample row passing in 25.8 % of draws (was σ 1.346°, −4.36 … +3.71°, 27.5 %); the instances and their draws are the same, the t2 MIMs larger | model at the four corners, development runs of this change; before: CI run of 3f4924e; `make quad100` (doc/quad100.txt) |
