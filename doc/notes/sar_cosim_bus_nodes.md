# XSPICE lines can't carry bus-bit node names such as hi[8]

Seen: `a... [...] [%vd(o[1] vss) ...]` stopped with "Expected node
identifier". The same happened when the subcircuit's own nodes were plain
but the instance connected nets named q[1]: subcircuit expansion puts the
caller's net names into the A-line, and [ ] are XSPICE's vector brackets.
Also `v(hi[8])` is bad syntax in a control section.
Fix: rtl/lagaz_sar.spice drives internal nodes a_* and reaches each pin
through 1 ohm (R lines take any node name). The inputs clk, rst_n, cmp are
read directly, so their nets must be plain names. Probes in the smoke deck
use plain net names.
