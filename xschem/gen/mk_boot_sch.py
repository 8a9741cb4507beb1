import sys; sys.path.insert(0, __import__('os').path.dirname(__import__('os').path.abspath(__file__)))
from sch import Sch, symbol
u = 1e-6
s = Sch()
s.text(-400, -1100, 'Written by xschem/gen/mk_boot_sch.py (python3 xschem/gen/mk_boot_sch.py xschem); edit the script, not this file.', 0.4)
s.text(-400, -760 - 200, "lagaz_boot: bootstrapped NMOS top-plate switch (Abo-Gray style), on while smp = 1", 0.5)
s.text(-400, -720 - 200, "Off (smp = 0): MNB grounds cb, MPC charges ct to VDD, g = 0 through MND1/MND2, MPQ holds p = ct so MPG is off.", 0.3)
s.text(-400, -690 - 200, "On (smp = 1): MNK kicks p low, MPG joins ct to g, MNI lifts cb to vin, so g = vin + about 0.8 VDD (Cb against the parasitics of g and ct).", 0.3)
s.text(-400, -660 - 200, "MNP (gate g) then holds p = cb = vin, so MPG sees no more than the boost; MPX holds x at VDD, so MND1 sees g - VDD (below VDD) while on.", 0.3)
s.text(-400, -630 - 200, "Off edge: smpb opens MND2 first (MND1 is wide, so x stays near VDD - Vt while g falls); MNB follows two inverters later, after MSW and MNI are off,", 0.3)
s.text(-400, -600 - 200, "so the input is not pulled while the switch still conducts. Every NMOS body is vss; every PMOS well on ct is the highest node of that device.", 0.3)
pins = [('vin', 'in'), ('top', 'inout'), ('smp', 'in'), ('vdd', 'inout'), ('vss', 'inout')]
for i, (n, d) in enumerate(pins):
    s.pin({'in': 'ipin', 'inout': 'iopin'}[d], -350, -500 + 40 * i, n, i + 1)
X = [0, 600, 1200, 1800, 2400]
# row 1: the switch and its input-side devices
s.mos('MSW', 'n', X[0], -300, 'vin', 'g', 'top', 'vss', 6*u, ng=3,
      comment='main switch: W 6u in 3 fingers; tau = (Ron + 100 ohm) x 2.2 pF = 0.5-1.2 ns over 0.15-1.05 V and corners')
s.mos('MNI', 'n', X[1], -300, 'vin', 'g', 'cb', 'vss', 1*u,
      comment='lifts cb to vin while on: 1u charges the bottom of Cb in about 0.1 ns')
s.mos('MNB', 'n', X[2], -300, 'cb', 'smpbd', 'vss', 'vss', 1*u,
      comment='grounds cb in the off phase; gate delayed by MNI2/MNI3 so it acts after MSW is off')
# row 2: boost capacitor and the PMOS on ct
s.cap('CB', X[0], 0, 'ct', 'cb', 10.6e-6, 10.6e-6,
      comment='Cb 10.6u square cmim, 170 fF: boost about 0.79 VDD at ff, so g - top stays below 1.65 V when top is at vcm and vin at 1.05 V')
s.mos('MPC', 'p', X[1], 0, 'ct', 'g', 'vdd', 'ct', 0.5*u,
      comment='charges ct to VDD while g = 0; off while g = ct; well on ct')
s.mos('MPG', 'p', X[2], 0, 'g', 'p', 'ct', 'ct', 1*u,
      comment='joins ct to g while p is low; 1u lifts g (about 25 fF) in 0.2 ns')
s.mos('MPQ', 'p', X[3], 0, 'p', 'g', 'ct', 'ct', 0.3*u,
      comment='holds p = ct while g is low, so MPG is off in the off phase; small, MNK overpowers it at the on edge')
# row 3: gate control of MPG and discharge path of g
s.mos('MPP', 'p', X[0], 300, 'p', 'smp', 'vdd', 'vdd', 0.5*u,
      comment='pulls p to VDD at the off edge, so MPG weakens before MPQ takes over')
s.mos('MNK', 'n', X[1], 300, 'p', 'smp', 'cb', 'vss', 1*u,
      comment='on-edge kick: p to cb (still 0), turns MPG on; wider than MPQ')
s.mos('MNP', 'n', X[2], 300, 'p', 'g', 'cb', 'vss', 0.3*u,
      comment='gate g: holds p = cb = vin in the on phase (MNK alone would stop at VDD - Vt)')
s.mos('MND1', 'n', X[0], 600, 'g', 'vdd', 'x', 'vss', 3*u, ng=2,
      comment='cascode of the discharge path, gate VDD: 10 x MND2, so x stays near VDD - Vt while g falls from vin + boost (Vds 1.49 V at ss_cold; with 2u/0.5u it was 1.55 V)')
s.mos('MND2', 'n', X[1], 600, 'x', 'smpb', 'vss', 'vss', 0.3*u,
      comment='discharge switch; narrow, it sets the discharge current: MSW opens 0.4-0.5 ns after smp falls')
s.mos('MPX', 'p', X[2], 600, 'x', 'smpb', 'vdd', 'vdd', 0.3*u,
      comment='holds x at VDD in the on phase, so MND1 sees g - VDD, not g - (VDD - Vt)')
# row 4: the local inverters
s.mos('MNI1', 'n', X[0], 900, 'smpb', 'smp', 'vss', 'vss', 0.5*u, comment='smpb = not smp')
s.mos('MPI1', 'p', X[0] + 300, 900, 'smpb', 'smp', 'vdd', 'vdd', 1*u)
s.mos('MNI2', 'n', X[1], 900, 's2', 'smpb', 'vss', 'vss', 0.3*u, comment='two inverters: delay for MNB')
s.mos('MPI2', 'p', X[1] + 300, 900, 's2', 'smpb', 'vdd', 'vdd', 0.6*u)
s.mos('MNI3', 'n', X[2], 900, 'smpbd', 's2', 'vss', 'vss', 0.5*u)
s.mos('MPI3', 'p', X[2] + 300, 900, 'smpbd', 's2', 'vdd', 'vdd', 1*u)
# estimated wire and well loads
s.cpara('CPG', X[0], 1200, 'g', 'vss', '5f', comment='est. wire load of g (5 fF)')
s.cpara('CPCT', X[1], 1200, 'ct', 'vss', '5f', comment='est. wire and n-well load of ct (5 fF): three wells on ct')
s.write(sys.argv[1] + '/lagaz_boot.sch')
symbol(sys.argv[1] + '/lagaz_boot.sym', pins, 'bootstrapped top-plate switch')
