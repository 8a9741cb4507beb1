# 1 nH on VDD tripled the time points of the comparator benches

Seen (scratch bench, tree-less copy of lagaz_comp, 2.1 us with the clock
running and no strobe): 13,297 accepted time points with VDD through 0.5 ohm
and 1 nH, 4,323 with the inductor removed (and 8,850 against 2,150 a us with
the sequencer). The core has no decoupling of its own, so the 1 nH and the
core's capacitance rang at every clock edge and the step control followed
the ringing.

Fix in the comparator benches: VDD through 0.5 ohm only; VREF keeps 1 ohm and
1 nH (it made no difference there). For the whole-ADC bench this means that
either the top gets on-chip decoupling on VDD or its runs pay for the
ringing.
