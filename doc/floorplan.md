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
model's ranges at slow_hot rather than for the plan's centres (doc/failures.md, 19).

## 5. The drawn core

`layout/core.py` draws the core, 132.6 × 96.0 µm (12,727 µm²; bounding box and area from the drawn core's sign-off run of README.md),
with the kit's PCells one at a time; `make layout` builds the GDS into build/ and the
netlist that the sign-off simulates. The picture below is `make plots` (doc/layout.png).

![The drawn core](layout.png)

Its parts, bottom to top, I on the left and Q on the right, each half the mirror image of
the other except where a row says so:

| part | drawn as |
|---|---|
| tail and 2f ground | the 60-finger tail in a ptap ring, its drain on an M4 line to two 1 pF MIMs at its sides (the schematic's 2 pF); vss on an M4 line over the ring |
| common source node | an M4 line under both pair rows, cs pin at its middle |
| cross-coupled pairs | one row a tank, 16 instances in ABBA order, drain tracks apart with the source track between, gate tracks above; a ptap ring each; the fixed tank MIMs over the rows |
| mixer loop | a 2 × 2 common centroid in one n-well with an ntap ring to vdd: XPM1 (gp) top left, XPM2 (gn) top right, XPM3 (gp) bottom right, XPM4 (gn) bottom left, the top row half a pitch to the right; both gate lines between the rows behind vdd shields, out to the gp and gn pins on the left |
| tank buses | four M4 levels with one vss shield between the I and the Q levels; at the centre I and Q trade levels (M5 for one, TopMetal1 for the other), so that each half sees its own tank on the lower two; tank pins on TopMetal1 at the ends, ip and in on the left, qp and qn on the right, facing the inductors |
| band banks | six units interleaved I0 Q1 I2 · Q2 I1 Q0, each a 24 µm switch in its ptap ring, two MIMs and their 10 + 40 kΩ dividers in rppd; top plates down to the tank buses on TopMetal1; the right half's I unit unmirrored (doc/failures.md, 18) |
| control lines | t2 … tb0 on M4 between the tank buses and the banks, pins at the left end |

The wire loads of section 3 lie outside the core and stay in the top level.
