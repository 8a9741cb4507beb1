# Residual offset off the calibration's common mode: 0.03 mV of margin at 0.57 V

Seen: the crossings at ss_cold with the input common mode at 0.57 and
0.63 V (`make crossings`, doc/crossings.md; comparator of commit 4754b2f,
10 mismatch samples each; the comparator calibrates on its own vcm tap at
0.6 V): trim_search's residual 0.18 to 1.47 mV at 0.57 V (limit 1.5) and
0.06 to 1.30 mV at 0.63 V; the worst samples are those with the largest
raw offsets (+14.8 mV, code 83; -7.7 mV, code 53), and the residual's sign
flips between 0.57 and 0.63 V (sample 7: -0.58 then +1.09 mV at the first
strobe). trim_range's gm_ratio read 0.75 to 0.84 at 0.57 V and 0.58 to 0.65
at 0.63 V, against 0.68 at 0.6 V.

Cause: the separate tails (design review T5) fix the nulling pair's
current, but the correction is scaled by gm_null/gm_main, and the main
pair's gm follows its own common mode (design review D7): at ss_cold,
gm/Id 17, 30 mV of common mode moves it by 10 to 20 %. A stored code is
then about 10 % too strong or too weak, which is 1.5 mV on 15 mV of raw
offset.

Fix: none yet; the row holds at both crossings. Ways to widen the margin:
a larger main pair (smaller raw offsets), or a main tail that sets the
pair's current rather than its Vgs. The datasheet gives the common-mode
range over which the residual holds: 0.57 to 0.63 V at ss_cold, measured.
