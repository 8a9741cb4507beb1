# Model and transistors differed by one code, as if the transistors' gain were 0.1 % higher

Seen (design review G7): in the `adc` bench the model and the transistors
differed by one code on some of the eight inputs, always with the
transistors' code higher above mid-scale (run F at tt: 713 and 980 against
the model's 712 and 979 at +343.7 and +800.7 mV); read as a line, the
transistors' gain was 0.08 to 0.2 % above the model's. The inputs sat 0.01
to 0.99 of a model code from its transitions, so model_agreement (at most
1 LSB) was met with no margin.

Runs that trace it (tt, the block cells as signoff gives them, hand-run
decks):
- One conversion frame per input (+-0.8007 V) on both arrays, both
  lagaz_boot and the extracted lagaz_comp, every line through its kit
  buffer, the DAC lines stepped as for codes 980 and 44, the comparator
  resting (en = 0) or strobing: the top-plate differential read 0.1 ns
  before each strobe begins matched the model (its Cp and switch fit from
  the model bench's block runs) to 0.006 % on the held value and 0.002 to
  0.008 % on every step, resting or strobing, at reltol 1e-4 and 1e-3.
  With the comparator strobing, Cp/C_side read 2.7312 % against 2.7331 %
  resting: the comparator's state does not move Cp.
- The whole-ADC deck at reltol 1e-4 (the configuration's) gave the same
  eight codes as at 1e-3: the simulator's tolerance is not the cause.
- The whole-ADC deck with the top plates saved: before every strobe the
  differential matched the model within 0.008 % of the held value (0.06 mV
  at 0.8 V) and every decision agreed with the residue's sign there except
  two: b0 of +343.7 mV (residue -0.63 mV, decided 1) and b2 of +800.7 mV
  (-1.08 mV, decided 1), while a residue of -0.07 mV at -572.2 mV was
  decided 0. Within the first nanosecond of each strobe the differential
  moved by about +0.8 mV (word at +800.7 mV), +0.3 mV (+343.7 mV) and
  -0.73 mV (-572.2 mV), the same within a word at every bit: a share of
  the input, not of the residue. The block run shows the same: 1 ns into
  the b0 strobe the differential had moved by +0.88 mV at +0.8 V and
  -0.96 mV at -0.8 V beyond the uniform 0.9 % scaling that the strobe
  gives the whole differential (which keeps its sign).

Cause: when the comparator's first stage turns on, the floating top plates
take a kick that follows the input (about 1.1e-3 of it at tt), and the
comparator decides on the residue plus that kick. The model read the
switch's held value and the steps before the strobe, where they are exact,
and missed it: a comparator decision error proportional to the input,
which a line through the codes shows as 0.1 % of gain.

Fix: the model's Cp run (benches/modelbench.py, model_cp) strobes the
comparator as in a conversion over two frames, +0.44 and -0.44 V (about
the MSB step, so that the residue at the b8 strobe is a few mV), and reads
the tops before and 1 ns into the b9 and b8 strobes; from
`v = s r + k u` at the two strobes of each frame it takes the strobe's
scale s and the input's share k, with the comparator's own kick (equal in
both frames) dropping out, and adds k/s to the switch's gain a1 (printed
as kick_gain and sampling_gain). The bench adc now puts each input at the
centre of the model's code at that corner, so one code of difference needs
half a code of error and two need one and a half.
