# d_cosim (ivlng) does not survive a second analysis in one ngspice run

Seen: `tran`, `reset`, `tran` in one control section: the second run warns
"mismatched XSPICE/co-simulator input counts: 3/0" and "output counts:
40/0", the outputs stay at 0 (cal_done never rises), and ngspice still
exits 0.
Cause: not traced; ivlng keeps one Verilog simulation a process.
Fix (a rule, not a cure): one ngspice process for each run that holds the
controller, and a bench that uses it treats that warning as a failure.
A trim search that wants alterparam/reset must drive the comparator from
its own sources instead. Not solved.
