injgate: mixer gate swing from the 2 x 50 ohm source
* ----------------------------------------------------------------
* injgate.sp: gate swing at 22.0 and 25.0 GHz, AC
* ----------------------------------------------------------------
* The whole divider at its operating point is the injection path's load: mixers, core,
* wire loads. The band does not matter at the operating point (gp - gn the same to 0.1 mV
* in all four, model's injection runs at tt), so one run in band 0 serves both ends.
* Each figure is printed in its own plot: ngspice names a vector of another plot ac1.NAME.
.include ip/addivq.sp
.param b1=0 b0=0 flo=1e9 ainj=0 thlo=0 aclo=0.1                 $ 0.1 V a side: the fixture's 200 mV differential peak
.include benches/addivq_pd.inc
.control
ac lin 1 22e9 22e9
let gate_22_mv = 1000*mag(v(xdut.gp) - v(xdut.gn))
print gate_22_mv
ac lin 1 25e9 25e9
let gate_25_mv = 1000*mag(v(xdut.gp) - v(xdut.gn))
print gate_25_mv
.endc
.end
