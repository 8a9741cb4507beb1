"""Tiny writer for xschem schematics: devices with a labelled stub on every pin."""
from gen import junc
PR = "sg13g2_pr/"
MOSFMT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'
def fmt(x, unit):
    s = f"{x:.4g}"
    return s + unit
class Sch:
    def __init__(self):
        self.o = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.n = 0
    def _lab(self, x0, y0, x1, y1, lab, rot=0, flip=0):
        self.n += 1
        if (x0, y0) != (x1, y1):
            self.o.append(f'N {x0} {y0} {x1} {y1} {{lab={lab}}}')
        self.o.append(f'C {{lab_pin.sym}} {x1} {y1} {rot} {flip} {{name=l{self.n} sig_type=std_logic lab={lab}}}')
    def mos(self, name, kind, x, y, d, g, s, b, w, l=0.13e-6, ng=1, comment=None):
        as_, ad, ps, pd = junc(w, ng)
        attr = (f'name={name} l={fmt(l*1e6,"u")} w={fmt(w*1e6,"u")} ng={ng} m=1 model=sg13_lv_{kind}mos spiceprefix=X '
                f'as={fmt(as_*1e12,"p")} ad={fmt(ad*1e12,"p")} ps={fmt(ps*1e6,"u")} pd={fmt(pd*1e6,"u")} {MOSFMT}')
        self.o.append(f'C {{{PR}sg13_lv_{kind}mos.sym}} {x} {y} 0 0 {{{attr}}}')
        top, bot = (d, s) if kind == 'n' else (s, d)
        self._lab(x+20, y-30, x+20, y-50, top, 3, 0)
        self._lab(x+20, y+30, x+20, y+50, bot, 1, 0)
        self._lab(x-20, y, x-40, y, g, 0, 0)
        self._lab(x+20, y, x+40, y, b, 2, 0)
        if comment: self.text(x+50, y-20, comment, 0.2, 48)
    def cap(self, name, x, y, c0, c1, w, l, comment=None):
        self.o.append(f'C {{{PR}cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={fmt(w*1e6,"u")} l={fmt(l*1e6,"u")} m=1 spiceprefix=X}}')
        self._lab(x, y-30, x, y-50, c0, 3, 0)
        self._lab(x, y+30, x, y+50, c1, 1, 0)
        if comment: self.text(x+30, y-20, comment, 0.2, 40)
    def cpara(self, name, x, y, c0, c1, c, comment=None):
        self.o.append(f'C {{{PR}cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={c} spiceprefix=X}}')
        self._lab(x, y-30, x, y-50, c0, 3, 0)
        self._lab(x, y+30, x, y+50, c1, 1, 0)
        if comment: self.text(x+30, y-20, comment, 0.2, 40)
    def pin(self, kind, x, y, lab, n):
        rot = 0 if kind == 'ipin' else 2
        self.o.append(f'C {{{kind}.sym}} {x} {y} 0 0 {{name=p{n} lab={lab}}}')
    def text(self, x, y, s, size=0.25, wrap=None):
        s = s.replace('{', '(').replace('}', ')')
        if wrap:
            import textwrap
            s = "\n".join(textwrap.wrap(s, wrap))
        self.o.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')
    def write(self, path):
        open(path, 'w').write("\n".join(self.o) + "\n")

def symbol(path, pins, title):
    """pins: list of (name, dir) in port order; inputs on the left, the rest on the right."""
    o = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}',
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', 'V {}', 'S {}', 'E {}']
    left = [p for p in pins if p[1] == 'in']; right = [p for p in pins if p[1] != 'in']
    h = 20 * max(len(left), len(right)) + 20
    o.append(f'L 4 -80 -20 80 -20 {{}}'); o.append(f'L 4 -80 {h} 80 {h} {{}}')
    o.append(f'L 4 -80 -20 -80 {h} {{}}'); o.append(f'L 4 80 -20 80 {h} {{}}')
    li = ri = 0
    for n, d in pins:
        if d == 'in':
            y = 20 * li; li += 1
            o.append(f'B 5 -102.5 {y-2.5} -97.5 {y+2.5} {{name={n} dir={d}}}')
            o.append(f'L 7 -100 {y} -80 {y} {{}}')
            o.append(f'T {{{n}}} -75 {y-6} 0 0 0.2 0.2 {{}}')
        else:
            y = 20 * ri; ri += 1
            o.append(f'B 5 97.5 {y-2.5} 102.5 {y+2.5} {{name={n} dir={d}}}')
            o.append(f'L 7 80 {y} 100 {y} {{}}')
            o.append(f'T {{{n}}} 75 {y-6} 0 1 0.2 0.2 {{}}')
    o.append(f'T {{@symname}} -60 {h+5} 0 0 0.25 0.25 {{}}')
    o.append(f'T {{@name}} -60 -40 0 0 0.2 0.2 {{}}')
    o.append(f'T {{{title}}} -60 {h+25} 0 0 0.15 0.15 {{}}')
    open(path, 'w').write("\n".join(o) + "\n")
