# Wrong decision at +1 mV after a full-scale decision (slow first stage, weak latch)

Seen (scratch variant of lagaz_comp without trees, ss_hot, the comp_tdec
sequence: strobe at -0.9 V, then +1 mV): with the tail cut to 1 um (for a
higher gm/Id and less noise) and 8.5 um MIM on fn/fp, the +1 mV strobe gave
outn; the offset at code 64 was -0.25 mV, so 1.25 mV of overdrive was lost.
The waveforms showed lp and ln rising together to 0.55 V (the NOR
threshold at 1.08 V) before the latch separated them; the first stage had
only about 2 mV between fn and fp by then, and the SR latch, whose input
load depends on its stored state, tipped the latch toward the previous
decision.

Fix: a stronger second stage (latch PMOS 3 um, NMOS 2 um, PMOS tail 6 um)
and a tail of 2 um, which keeps the first stage fast enough (tint 0.7 to
1.2 ns) while the integration capacitance (9 um MIM a side) holds the noise:
comp_tdec then decides correctly at 1 mV at every corner run (tdec_ns in the
report). Kept in mind for later: buffer lp/ln before the SR latch if the
first stage is made slower again.
