# addivq — floorplan, the drawn core and estimated wire loads

## 1. Purpose

Until a block is drawn, its schematic runs with estimated wire loads: one labelled group of
capacitors to vss in the top level (ip/addivq.sp, "estimated wire loads"), sized from the
sketch below (architecture, "Wire loads"). When the core is drawn, its extraction replaces
what lies inside it; every load below lies outside the core and stays estimated.

## 2. Sketch

The core sits at the centre; the four tank inductors and the 2f resonator lie around it at
about 100 µm (inductors are lumped models, never drawn, but their area is kept clear); the
buffers and the detector sit beside the tank pins; the injection amplifier sits on the side
of the mixer gates.

```
                 RX-I buf   TX-I buf                 RX-Q buf   TX-Q buf
                     \       /                           \       /
        L ip ~~~~ [ip]      [in] ~~~~ L in      L qp ~~~~ [qp]     [qn] ~~~~ L qn
                     \      /                                \     /
                      +----+---------- core (about 60 x 60 um) ---+
                      |  I pair | mixer 2x2 centroid | Q pair     |
                      |  I bank |        tail        | Q bank     |
                      +-----+---------+-----+---------------------+
                            |gp gn    |cs td
                          inj        L res (2f resonator)        seq beside ip/qp
                     inp inn pads
```

## 3. Loads

Each run's capacitance is taken as about 0.2 fF/µm for a wide top-metal line over the
substrate with its fringe and its via stacks, plus the pins it lands on. The table gives the
value in the top level and its basis.

| nets | load a net | basis |
|---|---|---|
| ip, in, qp, qn | 20 fF | 100 µm run from the core to the inductor, with taps to two buffers and the detector |
| gp, gn | 10 fF | 50 µm from the injection amplifier to the core's mixer gates |
| cs, td | 10 fF | 50 µm from the core to the 2f resonator |
| 8 outputs | 5 fF | 25 µm from a buffer to its pin |

## 4. Retuning

The loads moved every band down (design review D12). After they went in, the fixed tank MIM
and the bank units were retuned so that the free-running centres at tt lie within ±0.5 % of
the band plan; doc/failures.md, 14 gives the run and the centres. The drawn core's own
wiring moved them again, 5.6–8.8 % down, and they were retuned once more on its
extraction (doc/failures.md, 18). The band plan was then set for equal overlaps of the
model's ranges at slow_hot rather than for the plan's centres (doc/failures.md, 19), and
band 0's units enlarged so that band 0 holds 22.0 GHz with fast devices at 85 °C
(doc/failures.md, 27).

## 5. The drawn core

`layout/core.py` draws the core, 174.5 × 96.0 µm (16,747 µm²; bounding box and area from
the sign-off of signoff/addivq_core.toml on this layout; 132.6 × 96.0 µm before the trim
units, 5.1), with the kit's PCells one at a time; `make layout` builds the GDS into build/ and the
netlist that the sign-off simulates. The picture below is `make plots` (doc/layout.png).

![The drawn core](layout.png)

Its parts, bottom to top, I on the left and Q on the right, each half the mirror image of
the other except where a row says so:

| part | drawn as |
|---|---|
| tail and 2f ground | the 50-finger tail in a ptap ring, its drain on an M4 line to two 1 pF MIMs at its sides (the schematic's 2 pF); vss on an M4 line over the ring |
| common source node | an M4 line under both pair rows, cs pin at its middle |
| cross-coupled pairs | one row a tank, 16 instances in ABBA order, drain tracks apart with the source track between, gate tracks above; a ptap ring each; the fixed tank MIMs over the rows |
| mixer loop | a 2 × 2 common centroid in one n-well with an ntap ring to vdd: XPM1 (gp) top left, XPM2 (gn) top right, XPM3 (gp) bottom right, XPM4 (gn) bottom left, the top row half a pitch to the right; both gate lines between the rows behind vdd shields, out to the gp and gn pins on the left |
| tank buses | four M4 levels with one vss shield between the I and the Q levels; at the centre I and Q trade levels (M5 for one, TopMetal1 for the other), so that each half sees its own tank on the lower two; the lower two run on to the trim columns, where the tank pins sit on TopMetal1, ip and in on the left, qp and qn on the right, facing the inductors |
| tank shunts | one rppd under each half's bus ends (5.1) |
| band banks | six units interleaved I0 Q1 I2 · Q2 I1 Q0, each a 24 µm switch in its ptap ring, two MIMs and their 10 + 40 kΩ dividers in rppd; top plates down to the tank buses on TopMetal1; the right half's I unit unmirrored (doc/failures.md, 18) |
| control lines | t2 … tb0 on M4 between the tank buses and the banks, pins at the left end |
| I/Q trim units | a column beyond each end of the buses, I left, Q right (5.1) |

The wire loads of section 3 lie outside the core and stay in the top level.

### 5.1 Tank shunts and trim units

1. Shunts: XRI and XRQ (rppd, 1 × 11.4 µm), each lying under its half's bus ends midway
   between levels 1 and 2 (y = 43.85 µm), at 50.3–61.7 µm from the centre. The outer head
   goes down to level 1 (ip, qp), the inner head up to level 2 (in, qn): equal 1.15 µm
   straps, Q the mirror image of I.
2. Trim columns: 66.0–87.2 µm from the centre on either side, I units left, Q units right,
   mirror images. Levels 1 and 2 run on to the column's outer part, where each tank node
   lands on a TopMetal1 spine that its four m MIMs hang under. The p units (ip, qp) lie
   below the buses, the n units above, the mirror image of the p units about y = 43.85 µm,
   so that every node reaches its units alike; bits 0 … 3 run outward from the buses.
3. A unit: m under the spine (top plate on the tank node, bottom plate on a); a nearer the
   core (top plate on a, bottom plate to the vss frame); one TopVia1 between them joins
   m's bottom plate to a's top plate; the switch sits in its ptap ring under a, its drain
   up to m's bottom plate. A node's bottom-plate parasitics thus land on a and vss, not on
   the tank.
4. Room: each slot keeps 30 % over the schematic's MIMs (a up to 4.2, 5.9, 8.3 and
   11.8 µm, m up to 1.5, 2.1, 3.0 and 4.2 µm). core.py reads every MIM from the schematic
   and stops when one outgrows its slot. The smallest m is 1.15 µm, not 1.14: the kit
   wants 1.30 µm² a MIM (MIM.f), and 1.14² is 1.2996.
5. Control: each bit's Metal3 riser joins the gates of its p and n switches and ends on
   its Metal4 line at the column's top (ti3 … ti0 and tq3 … tq0, y 86–89 µm), labelled at
   the outer end.
6. Extraction: the columns add 7.0–7.5 fF of wiring to each tank node, equal in I and Q.
   Magic gives each m 0.61–0.78 fF from its top plate to its bottom plate besides the
   MIM (the bank MIMs carry 0.61–0.66 fF alike), so the lowest bits step more than the
   MIM ratio gives.
