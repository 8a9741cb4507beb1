# Bench sequencer (d_cosim) failures and their fixes

The lagaz_comp command benches run a bench-side sequencer
(benches/compbench_seq.v) in Icarus through ngspice's d_cosim. Four things
failed on the way; each fix is in benches/compbench.py or the sequencer.

1. Every clock edge counted twice: an adc_bridge passes a level between its
   thresholds as x, and 0 -> x -> 1 is two rising edges in Verilog (a W 8
   waited 4 cycles, strobes came every other cycle). Fix: the sequencer
   reads `din === 1'b1`; the clock now comes from a digital source anyway.
2. vvp aborted at the start of the transient (`vthread_s::cleanup():
   Assertion stack_vec4_.empty() failed`) with a main loop written with
   `while (!$feof)`, `case` and `break`; the same code ran in plain vvp.
   Fix: a bounded `for` loop with a done flag and an if/else chain.
3. The operating point failed (gmin and source stepping both failed, then
   "Transient op"), after which the sequencer received no events and the run
   ended without decisions. It converged with the sequencer replaced by
   constant digital sources, so the live d_cosim outputs during the
   operating point were the cause. Fix: every sequencer output passes an
   XSPICE AND/OR gate held for the first ns at its start value (az=1, code
   64, the rest 0).
4. A clock read back from the analog clock through an adc_bridge, and a
   clock made inside Verilog with delays: the first cost time-step cuts at
   each threshold crossing, the second gave "time reversal in Icarus Shim
   VPI" (Icarus cannot back up with a rejected time step). Fix: the clock is
   an XSPICE d_source (clock.txt), which the sequencer reads directly and
   the comparator gets through a dac_bridge with 0.2 ns edges and a kit
   buffer.

5. A start value given in a declaration (`logic az = 1'b1;`) makes no
   change event, and d_cosim passed 0 on every output until its first
   change: after the first ns (when the XSPICE gates of 3. let go) az and
   the code read 0, so the raw-offset search of trim_search ran at code 0
   and calibration's first 8 cycles at code 0 with az=0. Fix: the start
   values are set 1 ps into the run by an initial block.

Limits seen and worked around: a second `tran` in the same ngspice process
does not rerun the Verilog ("This VVP simulation has already run and can not
be reused"), and `reset` after a d_cosim transient hangs. trim_drift
therefore runs two processes on the same deck and seed and checks that both
drew the same threshold shifts.
