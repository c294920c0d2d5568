# addivq — crossings of the specification's ranges and device voltages

## 1. Purpose

The specification's four corners pair slow devices with low supply and fast with cold. Its
ranges (1.14–1.26 V, −40 to 85 °C, the kit's process, resistor and capacitor corners) also
allow the crossings below. Each block's shortest bench was run once at each, outside CI,
on the schematic netlists with estimated wire loads, before the core was drawn (the design
of commit 7a8dbb5, and for the bias block that of doc/failures.md, 17), unless a row says
otherwise; they were not run again on the extracted core. A block that failed there would have been mended and its case kept as
a row, or listed in signoff/pending; one failed, the bias block at ss with bcs passives,
since mended (doc/failures.md, 17).

## 2. Crossings

The crossings, as development corners added to a copy of the configuration (the locked file
keeps its four):

| crossing | process | vdd | temp | res, cap, hbt |
|---|---|---|---|---|
| slow and cold (the specification's slow_cold) | ss | 1.14 V | −40 °C | wcs |
| fast and hot at low supply | ff | 1.14 V | 85 °C | bcs |
| fast devices, slow passives | ff | 1.20 V | 27 °C | wcs |
| slow devices, fast passives | ss | 1.20 V | 27 °C | bcs |

The figures at each, from `signoff sim` of op235 (the whole divider at 23.5 GHz in band 1),
stability (the injection amplifier and the bias block) and startup (the core in each band):

| figure | slow and cold (slow_cold) | fast, hot, 1.14 V | ff, wcs passives | ss, bcs passives |
|---|---|---|---|---|
| op235: locked in band 1 at 23.5 GHz | no: band 1 does not hold it; it locks in band 2 (drift 0.03°) | yes, drift 0.007° | no: 23.5 GHz lies above band 1 (free-running centre 22.31 GHz); it locks in band 2 (drift 0.03°, error −0.12°, 369 mV) | yes, drift 0.005° |
| op235: quadrature error, imbalance | in band 2: −0.03° (lockgrid) | −0.13°, −0.02 dB | in band 2: −0.12°, −0.03 dB | −0.02°, −0.02 dB |
| op235: swing, power | in band 2: 357 mV (lockgrid); power is judged at tt | 347 mV, 25.5 mW | in band 2: 369 mV, 25.9 mW | 341 mV, 24.8 mW |
| stability: inj_ring_mv | 4.4e-7 | 4.6e-8 | 3.9e-9 | 1.6e-8 |
| stability: bias_overshoot_pct | 8.1 (vbc) | 2.7 (vbn) | 5.6 (vbn) | 6.9 (vbc), the mended bias block (11.6 before: missed the 10 % of bias_stability) |
| startup: bands_started (band 0 … 3, mV) | 4 (650, 709, 765, 809) | 4 (721, 763, 800, 828) | 4 (655, 706, 752, 787) | 4 (741, 790, 833, 867) |

Runs: `signoff sim` of op235, stability and startup on a development copy of the
configuration with the three crossings as corners (2026-12-21); slow_cold from the sign-off
run (its lockgrid for 23.5 GHz); band 2 at ff_wcs from a development run of the whole
divider. Two findings:

- At ss with bcs passives the bias block's vbc overshot 11.6 % after the supply ramp,
  over bias_stability's 10 %: xpg's filter capacitor on vdd held xpg off after the ramp.
  With it split, 22.5 fF to vdd and 27.5 fF to vss, vbc reads 6.9 % there and 6.5 % at
  slow_cold (stability, development corner and sign-off corners, 2026-12-21), 1.2 % at the
  fast, hot, 1.14 V crossing and 1.9 % with ff devices and wcs passives (stability, first
  part, doc/failures.md, 17); no bias moves.
- With ff devices and wcs MIMs the bands sit about 3 % low and 23.5 GHz leaves band 1 for
  band 2, as at slow_hot and slow_cold, where lockgrid finds it in band 2; the development
  run shows band 2 holding it at this crossing too.

The lock grid runs at the fast, hot crossing, at 1.14 and 1.26 V, as the project row
lock_grid_ff_hot in every sign-off (design review D25; doc/failures.md, 27). At the other
crossings it was not run.

## 3. Device voltages

The largest |VGS|, |VDS| and |VGD| over the last 10 ns of the core's and the buffers'
devices at fast_cold (1.26 V, −40 °C, ff, bcs), whole divider locked at 25.0 GHz in band 3
(its largest swing, 0.90 V differential on each tank), from a development run of the
design above; the target is 1.5 V peak (architecture, "Budgets"):

| device | \|VGS\| | \|VDS\| | \|VGD\| |
|---|---|---|---|
| pair device (XNI1, XNQ1 alike) | 1.04 V | 1.04 V | 0.93 V |
| tail (XNT) | 0.52 V | 0.61 V | 0.10 V |
| mixer (XPM1, either terminal as source) | 1.04 V | 0.78 V | 1.04 V |
| bank switch, off (XBI2) | 1.30 V | 0.66 V | 1.30 V |
| buffer input, on pair (RX-I xm1) | 1.17 V | 0.74 V | 0.80 V |
| buffer input, off pair (RX-I xm3) | 0.62 V | 0.23 V | 0.62 V |
| buffer steering cascode | 0.83 V | 0.06 V | 0.78 V |

Every device stays under 1.5 V. Before the bank's off level was lowered to 0.8 vdd, the off
switch saw 1.54 V (doc/failures.md, 13).

The same run on the extracted core before issue 17 (the design of commit 7277566; development run of
the device voltages, 2026-12-21), for the core's devices:

| device | \|VGS\| | \|VDS\| | \|VGD\| |
|---|---|---|---|
| pair device | 1.02 V | 1.02 V | 0.89 V |
| tail (XNT) | 0.52 V | 0.61 V | 0.10 V |
| mixer (either terminal as source) | 1.03 V | 0.77 V | 0.87 V |
| bank switch, off (I and Q alike) | 1.28 V | 0.61 V | 1.28 V |

The core's devices stay under 1.5 V on the extraction too; the buffers were not run again.
With band 0's larger units (doc/failures.md, 27) the off t2 switch, at fast_cold locked at
25.0 GHz in band 3 (tanks 0.75 V differential peak), reads |VGS| 1.00 V, |VDS| 0.48 V and
|VGD| 1.18 V over the last 10 ns, I and Q alike (development run of that change, lockgrid's
deck with the unit's nodes saved).

### 3.1 The trim units

The whole divider at fast_cold locked at 25.0 GHz in band 3 with code +15 in both codes and
the start forced normal, so every I unit on and every Q unit off (development run of the
design of README.md, 2026-12-22; the trim bench's deck with the units' nodes saved), over
the last 10 ns; the tanks peak at 1.61 V, 0.75 V differential on I:

| device | \|VGS\| | \|VDS\| | \|VGD\| | node a |
|---|---|---|---|---|
| trim switch, on (XTI0–3, p and n alike) | 1.27 V | 0.013 V | 1.27 V | −0.011 … +0.013 V |
| trim switch, off (XTQ0–3) | 0.18 V | 0.17 V | 0.18 V | +0.08 … +0.17 V |

The off units' a rests 0.08–0.17 V above vss: a tenth of the tank's swing reaches it and
the off switch rectifies it. Every trim switch stays under 1.5 V; their MIMs m see up to
1.60 V across them (tank node to a), a MIM and no gate oxide.
