# Trim-node settling after a code step: 416 ns of the 437 allowed at ss_cold

Seen: the first run of trim_range's code-step run on the sign-magnitude
trim DAC (`signoff sim signoff/lagaz.toml trim_range --corner
tt,ss_cold,ss_hot,ff_hot`, commit 3eb1f11): trim_p - trim_n reached a
quarter of one code's step of its end value 416.2 ns after the code changed
at the comparator's pins for the move 64 -> 96 at ss_cold (270 to 326 ns for
the other 32-code moves, 77 to 82 ns for one code and across the crossbar's
swap); 94 ns at ss_hot, 68 ns at tt, 29 ns at ff_hot. The calibration's
trial strobes 437 ns after its code changes (row trim_settle): a 5 % margin.

Cause: at ss_cold (1.08 V, -40 C) the T-gates pass 0.6 V mostly through
their PMOS at |Vgs| of 0.6 V, near threshold. Each path is two T-gates of
0.3/1.5 um (tree levels 1 and 2) and five of 1/5 um (levels 3 to 6 and the
crossbar): the two narrow ones held more than half of the path's
resistance, on the 300 fF that decouples each trim node (design review T1,
R2) and the tree's own junctions. The upward move is the slower one: trim_p
climbs to tap 96 (616 mV), where the NMOS halves conduct least.

Fix: tree levels 1 and 2 at 0.6/3 um. The same settling deck on the ss_cold
netlist with that change (scratch run of the bench's deck,
trim_range_settle.sp): 291 ns for 64 -> 96, 200 to 226 ns for the other
32-code moves, 54 to 57 ns for one code. Halving the decoupling to 200 fF
instead gave 303 ns but leaves more of the strobe's kick on the trim nodes;
not taken. trim_range at the four corners with the change: see
doc/notes/trim_gm_ratio.md.
