# quad_skew, attempt 3: the same with a 6 mA tail, drawn and extracted

- Design: attempt 2 with a 6 mA core tail, the core drawn and its extraction simulated
  (doc/failures.md, 11 and 18).
- Run: quadkick's skew run at every corner, CI run of commit 15ae99d (sign-off run of the
  README then); the CI run of commit 41b739a reads the same.
- Figure: 30.7° at tt, 19.2 … 35.0° over the corners (16.1 … 28.9° on the schematic),
  against −4 … +4°.
- Reading: on the extraction S is 1.20° per 0.1 % of one tank's inductance at 23.5 GHz and
  1 fF on ip moves 1.47° (doc/failures.md, 25): the 1 % skew alone is about 12°, the 10 fF
  about 15°. The levers measured there (amplitude, tank loss, tail current, the 2f
  resonator) move S by at most 20 %.
