# d_cosim: a Verilog port wider than 32 bits hangs ngspice

Seen: a wrapper with one 40-bit output vector (all of lagaz_sar's outputs)
made ngspice 45 hang at the first time step; a test module with a 32-bit
port ran, the same with 33 bits hung (timeout 30 s).
Cause: ivlng (icarus_shim.c, vpi.c) passes each port as one 32-bit VPI word
(`1 << bit` on 32-bit values).
Fix: rtl/lagaz_sar_cosim.sv has one input vector and two output vectors
(21 and 19 bits); Icarus keeps declaration order, so the node list of the
d_cosim instance stays in pin order.
