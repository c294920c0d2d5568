# quad_skew, attempt 2: 32 µm pairs in 4 µm fingers

- Design: 32 µm pairs drawn as eight 4 µm instances a side, mixers and buffer inputs in
  fingers; the schematic before the core was drawn (doc/failures.md, 11).
- Run: quadkick's skew run at every corner, sign-off run recorded in signoff/pending at
  commit 7a8dbb5.
- Figure: locks at every corner; 14.4° at tt, 28.0° at slow_hot, against −4 … +4°.
- Reading: the wider pairs' lower overdrive sharpens the shared node's hand-over (core
  bench: S 2.44° → 0.62° per 0.1 % skew), yet 1 % of skew with 10 fF on ip is beyond any
  mechanism the plan analyses (its behavioural model: 7.4° for the skew alone, 14.6° with
  the 10 fF, architecture "Quadrature on the drawn core (third round)").
