# d_cosim delay = 1 ps warns at the first time step

Seen: with `delay=1p` on the d_cosim model, ngspice printed "output
scheduled with impossible delay (-4.01e-12) at 5.01e-12" (the reset values
leaving X in the first step). With 10 ps and 100 ps: no warning.
Fix: delay=10p (still small against the 31 ns half cycles). The smoke test
fails on any ngspice warning.
