# The extracted core ran 7 times slower than the schematic: matrix fill-in

Seen: Magic's capacitance extraction of lagaz_comp (`parasitics = "c"`) has
7,501 capacitors on 499 nets, 7,017 of them couplings between two nets other than vss.
With it, a trim_search sample at tt took 34 CPU-minutes against 4.6 on the
schematic, and comp_tdec 3.3 against 0.62 a corner. One comp_tdec corner
(ss_cold, the deck of a signoff run, ngspice `.options acct`, alone on the
machine) took 226 CPU-seconds against 30 on the schematic, with the same
time points (1,740 against 1,797) and iterations (5,793 against 6,160):
182 s of it went to factoring the matrix (4.6 s on the schematic), 34 s to
loading the devices (22 s).

Cause: the couplings, not the devices. Most of them are tiny (5,620 under
0.1 fF, 188 fF together, of 4,525 fF) and join nets far apart in the
circuit (the trees' select lines mq[*] and mb[*] alone are in 1,720 of them),
so the sparse LU fills in.

Tried, each the same comp_tdec deck with the couplings under a threshold
replaced by a capacitor of the same value from each end to vss:

| threshold | couplings kept | CPU s | factor s | decision time |
|---|---|---|---|---|
| none (Magic's netlist) | 7,017 | 226 | 182 | 2.885 ns |
| 0.02 fF | 4,631 | over 240, stopped | | |
| 0.05 fF | 2,769 | 36 | 7.1 | 2.879 ns |
| 0.1 fF | 1,397 | 34 | 5.6 | 2.882 ns |
| 0.2 fF | 1,037 | 37 | 6.0 | 2.876 ns |
| 1 fF | 427 | 37 | 5.7 | 2.867 ns |

Fix: the benches simulate Magic's netlist with its couplings under 0.1 fF
grounded at both ends (`make pex`, layout/ground_coupling.py; `extracted`
in both configurations). Every net keeps its whole capacitance; only the
charge that a coupling under 0.1 fF carries between two nets is left out.
On it two trim_search samples at tt gave codes 62 and 73 and residuals
0.32 and 0.080 mV, against codes 62 and 73 and 0.32 and 0.064 mV on Magic's
whole netlist (one 64 uV bracket apart), in 5.9 CPU-minutes a sample with
four other runs on the machine. The 0.02 fF threshold fills in again, so the
threshold keeps a factor of two from that edge.

Figures on it at tt (the tree of commit 3344a6c, `signoff sim
signoff/lagaz.toml BENCH --corner tt`): trim_range range 39.74 mV, steps
at most 0.768 mV, code-step settling 63 ns; the faulted copy with the
nulling pair's gates swapped read a range of -40.51 mV; the whole ADC drew
20.41 uW (13.95 uW from VDD against 10.49 on the schematic: the wiring of
the clocked nets) with a full scale of +-0.876 V.
