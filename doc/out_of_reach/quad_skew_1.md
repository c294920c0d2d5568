# quad_skew, attempt 1: the first cut

- Design: 16 µm cross-coupled pairs, each one instance; 5 mA core tail; 24 µm mixers
  (doc/failures.md, 8).
- Run: quadkick's skew run (1 % less inductance on the Q tanks, 10 fF more on ip) at every
  corner, sign-off run recorded in signoff/pending at commit 4f9604b.
- Figure: no lock at any corner; I and Q run 57–175° apart over the last 2 ns (about 34°
  per ns at tt). The row's limit is −4 … +4°.
- Reading: the mixers hold φI + φQ to the LO and exert no pull on φQ − φI; only the shared
  node holds the difference, too weakly for 1 % of skew.
