import sys; sys.path.insert(0, __import__('os').path.dirname(__import__('os').path.abspath(__file__)))
from sch import Sch, symbol
u = 1e-6
UNIT = 1.15e-6
s = Sch()
s.text(-400, -1100, 'Written by xschem/gen/mk_cdac_sch.py (python3 xschem/gen/mk_cdac_sch.py xschem); edit the script, not this file.', 0.4)
s.text(-600, -1000, "lagaz_cdac: one side of the split-MSB array, 2 x (256,128,...,1) + 2 dummies = 1024 cap_cmim units of 1.15 um square (2.17 fF)", 0.5)
s.text(-600, -960, "A half (CAk): bottom plates start at VREF; dn[k] = 1 takes them to GND through one inverter whose output stage is between GND and VREF.", 0.3)
s.text(-600, -930, "B half (CBk): bottom plates start at GND; up[k] = 1 takes them to VREF through two stages, the last between GND and VREF (non-inverting).", 0.3)
s.text(-600, -900, "Top-plate step of weight k: +-VREF x 2^k / (1024 + Cp/Cu) units. Output PMOS wells on vref; with dn or up at VDD (1.32 V) the PMOS gate is above its source (0.9 V): off.", 0.3)
s.text(-600, -870, "Driver widths scale with the weight down to the kit minimum (0.15 um): MSB NMOS 1 um, PMOS 2 um; tau of the MSB bottom net (555 fF in series with the rest, plus wire) about 1 ns.", 0.3)
s.text(-600, -840, "Estimated wire loads (cparasitic): top plate 15 fF (about 0.7 % of C_side; the boot switch and the comparator input add theirs), each bottom net 5 fF + 0.35 fF per unit.", 0.3)
pins = [('top', 'inout'), ('dn[8:0]', 'in'), ('up[8:0]', 'in'), ('vref', 'inout'), ('vdd', 'inout'), ('vss', 'inout')]
for i, (n, d) in enumerate(pins):
    s.pin({'in': 'ipin', 'inout': 'iopin'}[d], -550, -760 + 40 * i, n, i + 1)
def wn(k): return max(0.15e-6, 1e-6 * 2 ** (k - 8))
def wp(k): return max(0.15e-6, 2e-6 * 2 ** (k - 8))
def w1n(k): return 0.3e-6 if k >= 7 else 0.15e-6
def w1p(k): return 0.6e-6 if k >= 7 else 0.3e-6
# A half: one column per weight
for j, k in enumerate(range(8, -1, -1)):
    x = 330 * j; y = -450
    n = 2 ** k
    name = f'CA{k}[{n-1}:0]' if n > 1 else f'CA{k}'
    s.cap(name, x, y, 'top', f'ba{k}', UNIT, UNIT, comment=f'{n} unit' + 's' * (n > 1))
    s.cpara(f'CPA{k}', x + 120, y, f'ba{k}', 'vss', f'{5 + 0.35 * n:.4g}f')
    s.mos(f'MPA{k}', 'p', x, y + 200, f'ba{k}', f'dn[{k}]', 'vref', 'vref', wp(k),
          comment='A driver' if k == 8 else None)
    s.mos(f'MNA{k}', 'n', x, y + 400, f'ba{k}', f'dn[{k}]', 'vss', 'vss', wn(k))
# B half
for j, k in enumerate(range(8, -1, -1)):
    x = 330 * j; y = 300
    n = 2 ** k
    name = f'CB{k}[{n-1}:0]' if n > 1 else f'CB{k}'
    s.cap(name, x, y, 'top', f'bb{k}', UNIT, UNIT, comment=f'{n} unit' + 's' * (n > 1))
    s.cpara(f'CPB{k}', x + 120, y, f'bb{k}', 'vss', f'{5 + 0.35 * n:.4g}f')
    s.mos(f'MPB{k}', 'p', x, y + 200, f'bb{k}', f'upb{k}', 'vref', 'vref', wp(k),
          comment='B output stage' if k == 8 else None)
    s.mos(f'MNB{k}', 'n', x, y + 400, f'bb{k}', f'upb{k}', 'vss', 'vss', wn(k))
    s.mos(f'MPU{k}', 'p', x, y + 650, f'upb{k}', f'up[{k}]', 'vdd', 'vdd', w1p(k),
          comment='B first stage (VDD)' if k == 8 else None)
    s.mos(f'MNU{k}', 'n', x, y + 850, f'upb{k}', f'up[{k}]', 'vss', 'vss', w1n(k))
# dummies and the top-plate wire load
x = 330 * 9 + 100
s.cap('CAD', x, -450, 'top', 'vref', UNIT, UNIT, comment='A dummy, bottom on VREF')
s.cap('CBD', x, 300, 'top', 'vss', UNIT, UNIT, comment='B dummy, bottom on GND')
s.cpara('CPT', x + 250, -100, 'top', 'vss', '15f', comment='est. top-plate wire load 15 fF: the TopMetal1 trunk to the switch and comparator, about 150 um')
s.write(sys.argv[1] + '/lagaz_cdac.sch')
symbol(sys.argv[1] + '/lagaz_cdac.sym', pins, 'split-MSB capacitor array, one side')
