# The R1 benches stopped on "out of interval" after a whole run

Seen: in the clean-clone `.ci/run` of commit b52d1ec both R1 benches
(`adc_vos_pos`, `adc_vos_neg`, four inputs) ran their whole transient to
11.4375 us and then failed: the measures `trim6` to `trim0`, `find
v(xdut.tK) at=` the run's stop time, read "out of interval", so the bench
had no trim code and the rows r1_zero_pos and r1_zero_neg no value. The
eight-input `adc` bench, with the same measure at its own stop time, had
always read its code.

Cause: the measure asked for the value at the run's very last time point,
the stop time itself; ngspice found that time outside the data. Why there
and not in `adc` (a last point short of the stop time by rounding, most
likely) was not traced.

Fix: `benches/adc.py` reads the trim code at the end of the last whole
conversion (`t_to`, half a frame before the stop), where the code has been
held since calibration. `signoff sim signoff/lagaz.toml adc_vos_pos
--corner tt -j 1` and the same for adc_vos_neg then read trim codes 81
and 46 and zero crossings of 0.00 mV (rows met); `adc` at tt read code 63
as before.
