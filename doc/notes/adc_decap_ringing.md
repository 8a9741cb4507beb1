# Whole-ADC run far too slow: the bond wire rang against bare decoupling

Seen: the first `adc` run (`signoff sim signoff/lagaz.toml adc --corner tt`)
had used 12 minutes of CPU and was still running. A cut of the same deck to
its first 0.25 us (VDD and VREF ramps only, no clock yet) took 80 s: 3,895
time points and 8,357 iterations, about 10 ms an iteration. With the two
1 nH inductors of the bench set to 1 fH the same cut took 16 s and 480 time
points; KLU instead of Sparse, or abstol = 1 nA, changed almost nothing.

Cause: the bench's 1 ohm and 1 nH on VREF against the top's bare 20 pF
decoupling make a resonator at 1.1 GHz with Q = sqrt(L/C)/R = 7 (and VDD's
0.5 ohm, 1 nH and 10 pF one of Q = 10), so every ramp corner and every DAC
step rang for tens of nanoseconds and the time step followed the ringing.

Fix: each decoupling capacitor of the top sits behind a rsil of about
4.6 ohm (w = 8 um, l = 4 um), which brings Q to about 1.3 (VREF) and 1.8
(VDD). The same 0.25 us cut then took 42 s and 1,063 time points. The
bench keeps its 1 ohm and 1 nH: the damping is in the macro, where a real
bond wire would need it too.
