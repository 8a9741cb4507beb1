# Icarus 13: $isunknown of a concatenation, and no `iff`

Seen: `$isunknown({a, b})` returned 1 with a, b both known (a single
vector gave 0), so the X check failed on clean outputs; `@(negedge clk iff
dvalid)` is a syntax error.
Fix: tests/sar_tb.sv checks X/Z with `(^v) === 1'bx` on a 40-bit vector of
the outputs, and waits with `do @(negedge clk); while (...)`.
Also: a `logic` declared with an initial value (`logic rst_n = 0`) gives no
negedge at time 0, so the asynchronous reset did not run; rst_n starts X
and its fall to 0 resets the DUT (ivlng likewise drives inputs from X to 0
at start).
