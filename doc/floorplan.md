# addivq — floorplan sketch and estimated wire loads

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
the band plan; doc/failures.md, 11 gives the run and the centres.
