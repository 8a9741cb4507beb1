# Operating point with KLU, and the SR latch at the operating point

- With `.options klu` the operating point of lagaz_comp failed ("singular
  matrix: check node n.xdut.xrb1.nr1#i1", an internal node of an rppd
  r3_cmc instance), also with rshunt=1e12; Sparse converges by gmin stepping.
  KLU was about 18 % faster in transient. The benches use Sparse.
- At the operating point the NOR SR latch sits on its metastable point
  (outp = outn = 0.59 V, 24 uA through the latch): a transient resolves it
  at the first strobe. The benches give `.nodeset v(outp)=0 v(outn)=VDD`
  and take power from a transient only.
