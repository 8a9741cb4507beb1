# vcm time constant at power-up: 400 to 500 ns, not the 250 ns of R*C

Seen (trim_range's power-up deck, clock stopped, az=1, 2 x 2.2 pF on vcm,
ss_cold): vcm_tau 402 ns with a 1 pF vcm MIM and 190 kohm string; the
settle to 0.1 mV took 3.9 us, past the controller's 3 us wait. An AC
impedance run at the vcm node with the top plates off found 3.8 pF there,
not the 1 pF of the MIM: the two trees (1,016 MOS whose junctions all hang
on taps within 6 kohm of vcm through on-switches) and the two trim
decouplers (0.4 pF each, 60 ns behind the trees) load the string as much as
a top plate does.

Fix: smaller switches in tree levels 1-3 (PMOS 1.5 um, NMOS 0.3 um; they
carry little at 0.6 V and 1.08 V anyway), trim decoupling 300 fF a side,
vcm MIM cut to 300 fF (the trees decouple vcm already), az T-gates 2/6 um,
and the string at 180 kohm (the least allowed). vcm_tau is then about
360 ns at ss_cold (trim_range prints vcm_tau_ns, vcm_settle_ns and
trim_settle_ns at each corner).
