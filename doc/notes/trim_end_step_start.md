# trim_range's end steps at ss_cold move by up to 0.5 mV with the search's start

Seen (`signoff sim signoff/lagaz.toml trim_range --corner ss_cold -j 1`,
the nominal extracted core): the step 0-1 and 126-127 read 0.224 mV with
the plan of commit c277423 (fine searches of 6 strobes, 8 idle cycles
after each code change), -0.094 mV with fine searches of 5 strobes after
5 idle cycles (Vos(1) = 38.576 above Vos(0) = 38.482 mV: the step read
backwards), and 0.482 mV with the same searches after 8 idle cycles. In
all three Vos(0), Vos(127) and the centre codes 63, 64 and 65 agreed to
within 0.08 mV; the codes 1 and 126 moved by 0.27 to 0.58 mV.

Cause, as far as the decisions show: a fine search's first strobe follows
the idle cycles and is a rested strobe, its later ones are a train. At
code 126 the same input (+38.222 mV) gave 0 after 5 idle cycles and 1
after 8, and in the second run every later decision went the other way,
so the result sat on the first trial point. At the extreme codes the trim
nodes' kick by each strobe (design review G3: 11.4 mV common mode, about
90 ns to recover at ss_cold, unequal capacitance of trim_n and trim_p to
vdd) makes a rested strobe's offset differ from a train's by about a
millivolt; a first decision that the train would have made the other way
leaves a binary search with no path back. At the centre the trim nodes sit
near each other and the same change moved nothing that 64 uV resolves.
The code's own step at the ends is about 0.22 mV at ss_cold (the nulling
pair in weak inversion: doc/notes/trim_gm_ratio.md), smaller than this
spread.

Fix: none in this bench yet. The plan keeps 8 idle cycles before the
searches at 126 and 1 (as before); trim_step reads the largest step, which
is at the centre (0.67 mV at ss_cold), and the end steps are reported as
step_end_mv with this spread. What would measure them alike: each fine
search of a step entered the same way (the same idle cycles, or the same
strobe train, before its first strobe), or isolated strobes as the
calibration's trials make them. The cadence row that design review G3
asks for (isolated strobe against a conversion's train at codes 0, 64 and
127) would measure the effect itself.
