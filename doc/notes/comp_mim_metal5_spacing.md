# Metal5 plates of the fn and fp MIMs too close (M5.f)

Seen (a run of the kit's rules on the drawn core, not by signoff): the
bottom plates of the fn and fp decoupling MIMs, each the 9 um MIM plus
0.6 um of Metal5 a side (10.2 um square), ran side by side over 10.2 um
only 0.4 um apart, at (92, 79.53) on the core's axis. The kit's rule M5.f
asks 0.6 um between Metal5 lines where one is wider than 10 um and they
run side by side for more than 10 um.

Cause: the MIMs were placed 0.8 um off the axis, which spaces the MIMs
but not the Metal5 that the PCell draws around them. The kit's KLayout
deck, as signoff runs it and as its run_drc.py runs it in full, reports
nothing there: it checks Metal5 against the wide part of Metal5 itself,
and that two-layer check does not report this pair; a single-layer
space check with a 10 um projection does.

Fix: each MIM 1.0 um off the axis (layout/lagaz_comp.py), 0.8 um between
the plates; the core's area is unchanged. A script of the kit's
wide-line spacing rules (M1.e, M1.f and Mn.e, Mn.f on Metal2 to Metal5)
found that pair alone before and nothing after; it is not part of the
project, so the deck alone judges these rules in CI.

Side effect: Magic lists the core's devices in another order in the new
extraction, so the fixed-seed mismatch samples are other draws
(doc/runs.md, run J).
