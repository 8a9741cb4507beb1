# sine_figures crashed on a given signal bin that holds no power

Seen: `python3 -m pytest -q tests/test_measure.py`, with a record of codes
0, 1023, 0, 1023, ... (4096 samples) and `cycles=1024`, stopped with
Python's `ValueError: math domain error` in `math.log10` instead of the
module's MeasureError. The record's power lies at DC and at N/2; bin 1024
holds none, and no bin beside it either, so the coherence test (a neighbour
above 1e-3 of the signal) passed on 0 > 0 being false.

Cause: the bin of a given cycle count was taken as the signal without
asking whether a signal was there; SNDR then divided nothing by the noise.

Fix: `sine_figures` refuses a signal bin with no power ("no power in bin
1024: no sine of 1024 cycles in the record") before the coherence test; the
case stays among the refusals of the tests.
