# Two benches failed when they first got the extracted core

Seen (`signoff sim signoff/lagaz.toml adc --corner tt` and `trim_range`
on a copy with the nulling pair's gates swapped, the tree that became
commit 3344a6c):
- adc stopped in the model's block run model_boot: "unknown subckt:
  xiaz azb az vdd 0 sg13g2_inv_1". The deck places a kit inverter, whose
  netlist came with lagaz_comp's schematic (the cell uses it); Magic's
  extraction is flat and brings no kit subcircuit.
- The faulted trim_range stopped in its noise deck: "no MOS of lagaz_comp
  with gate trim_p and drain or source fp". The benches found the
  first-stage devices by gate and channel net, and the planted fault moves
  the gates; the schematic's names (XM1, XMNULP) had been used before, and
  the extraction renames and splits them into four units each.

Fix: sg13g2_inv_1 is listed in the cells of adc, adc_vos_pos, adc_vos_neg
and model (signoff/lagaz.toml). The benches find each first-stage device
by the two nets of its channel (fn-tail, fp-tail, fp-tailn, fn-tailn),
sum gm and Id over its units, and the offset hook refuses a main device
whose gate is not inp (benches/compbench.py, tests/test_comp_bench.py).
Then the faulted copy read a trim range of -40.51 mV at tt (caught), and
run F ran every bench to its end.
