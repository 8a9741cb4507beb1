# xschem: PDK=sky130A in the environment drops the project's symbols

Seen: netlisting a schematic that uses xschem/lagaz_sar.sym wrote
"x1 - lagaz_sar IS MISSING"; the library path held no /work/main/xschem.
Cause: this machine's environment has PDK=sky130A; the kit's xschemrc then
sources $PDK_ROOT/sky130A/libs.tech/xschem/xschem-drc and stops with an
error, so the `append XSCHEM_LIBRARY_PATH` of xschem/xschemrc after it
never runs (the kit's own symbols were added before the error, which is
why the leaf schematics still netlist).
Fix here: tests/test_sar_cosim.py runs xschem with PDK=ihp-sg13g2. The
Makefile's xschem line is not this block's: it needs the same for the top.
Also: xschem exits 10 when the top schematic has no pins (lab_pin only);
the test schematic uses ipin/opin/iopin and exits 0.
