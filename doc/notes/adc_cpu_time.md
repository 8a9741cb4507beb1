# The whole-ADC run takes far longer than design review D9's ten minutes

Seen (runs by hand of the `adc` deck that `benches/adc.py` writes, at tt,
one thread, this machine):
- 1,000 `sg13_lv_nmos` alone cost 3.7 ms of model evaluation an iteration
  (75 s over 20,454 iterations); 2,048 `cap_cmim` cost 0.11 ms and 150
  `rppd` 0.08 ms. The ADC has about 1,400 MOS (1,016 of them in the two
  trim trees), so an iteration costs about 5 to 6 ms of which three
  quarters is MOS evaluation; KLU instead of Sparse saved little.
- Each clock edge costs 100 to 140 time points (steps of 1 to 30 ps while
  the kit buffers and the strobe gate switch). With the controller in
  d_cosim a 0.6 us cut took 3,020 time points, with its outputs held by
  resistors instead 1,754: the co-simulation adds about 40 %.
- Damping the decoupling (doc/notes/adc_decap_ringing.md) and reltol 1e-3
  bring a 1 us cut (VDD ramp and 12 clocks of the power-up wait) to 114 s.

Cause: the estimate behind the ten-minute budget scaled a one-minute
comparator bench by device count, but the cost is set by MOS evaluations
times time points, and every one of the 1,016 static tree devices is
evaluated at every time point of every clock edge of the 15 us run (about
250 clocks).

Fix: none yet. The bench's `minutes` is set to what the run needs, the
README records the measured CPU time, and the budget of D9 stays open in
signoff/pending. Ways to try next: find what in d_cosim cuts the time step
at every clock edge (its `delay`, the bridges' ramps and delays changed
nothing in a first try), and fewer time points per edge.

Later: the bench's 1 nH on VDD was most of the time points; without it the
run takes 20 to 23 minutes a corner (doc/notes/adc_vdd_inductor.md).
