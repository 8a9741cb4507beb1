#!/usr/bin/env python3
"""Writes xschem/lagaz_adc.sch, the top of Lagaz, from the table below.

The top only wires the leaves (architecture, "Leaf blocks and ports"), so it
is kept as this table of instances and nets; each pin gets a net label at the
place its symbol gives. Run `python3 xschem/mk_lagaz_adc.py` after a change;
the schematic it writes is committed beside it and says so.

P-side array: dn = hi, up = lo; N-side array: dn = lo, up = hi. Every digital
input of the analog blocks is driven by a kit buffer standing for the
controller's output stage; the clock and the comparator's output are
buffered too.
"""

import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT = "sg13g2_stdcells"


def bits(name, high, low=0):
    return ",".join(f"{name}{k}" for k in range(high, low - 1, -1))


# Kit buffer pins: A at (-40, 0), X at (40, 0); supplies are attributes.
BUFFER_PINS = {"A": (-40, 0), "X": (40, 0)}

# (symbol, instance attributes, {pin: net}, comment placed beside it)
INSTANCES = [
    ("lagaz_boot.sym", "name=xbootp", {"vin": "vinp", "top": "topp", "smp": "smp", "vdd": "vdd", "vss": "vss"},
     "P input switch onto the P top plate"),
    ("lagaz_boot.sym", "name=xbootn", {"vin": "vinn", "top": "topn", "smp": "smp", "vdd": "vdd", "vss": "vss"},
     "N input switch onto the N top plate"),
    ("lagaz_cdac.sym", "name=xdacp", {"top": "topp", "dn[8:0]": bits("hi", 8), "up[8:0]": bits("lo", 8),
                                       "vref": "vref", "vdd": "vdd", "vss": "vss"},
     "P array: dn = hi (P falls after a 1), up = lo"),
    ("lagaz_cdac.sym", "name=xdacn", {"top": "topn", "dn[8:0]": bits("lo", 8), "up[8:0]": bits("hi", 8),
                                       "vref": "vref", "vdd": "vdd", "vss": "vss"},
     "N array: dn = lo, up = hi (N rises after a 1)"),
    ("lagaz_comp.sym", "name=xcomp", {"inp": "topp", "inn": "topn", "clk": "clki", "en": "en", "az": "az",
                                       "t[6:0]": bits("t", 6), "outp": "cmpp", "outn": "cmpn",
                                       "vref": "vref", "vdd": "vdd", "vss": "vss"},
     "comparator, trim string and trees: outp = 1 when topp > topn"),
    ("lagaz_sar.sym", "name=xsar", {"clk": "clki", "rst_n": "rst_n", "cmp": "cmpi", "smp": "smp_c", "az": "az_c",
                                     "en": "en_c", "hi[8:0]": bits("hi_c", 8), "lo[8:0]": bits("lo_c", 8),
                                     "t[6:0]": bits("t_c", 6), "cal_done": "cal_done", "dout[9:0]": "dout[9:0]",
                                     "dvalid": "dvalid", "vdd": "vdd", "vss": "vss"},
     "SAR controller (rtl/lagaz_sar.sv, in d_cosim)"),
    # Kit buffers. The clock: one buf_4 drives the comparator's strobe gate and the controller.
    (f"{KIT}/sg13g2_buf_4.sym", "name=xbclk VDD=vdd VSS=vss prefix=sg13g2_", {"A": "clk", "X": "clki"},
     "clock buffer"),
    (f"{KIT}/sg13g2_buf_1.sym", "name=xbcmpp VDD=vdd VSS=vss prefix=sg13g2_", {"A": "cmpp", "X": "cmpi"},
     "comparator output to the controller"),
    (f"{KIT}/sg13g2_buf_1.sym", "name=xbcmpn VDD=vdd VSS=vss prefix=sg13g2_", {"A": "cmpn", "X": "cmpn_i"},
     "the same load on outn, for symmetry"),
    (f"{KIT}/sg13g2_buf_2.sym", "name=xbsmp VDD=vdd VSS=vss prefix=sg13g2_", {"A": "smp_c", "X": "smp"},
     "smp to both bootstraps"),
    (f"{KIT}/sg13g2_buf_1.sym", "name=xbaz VDD=vdd VSS=vss prefix=sg13g2_", {"A": "az_c", "X": "az"}, "az"),
    (f"{KIT}/sg13g2_buf_1.sym", "name=xben VDD=vdd VSS=vss prefix=sg13g2_", {"A": "en_c", "X": "en"}, "en"),
    (f"{KIT}/sg13g2_buf_2.sym", "name=xbhi[8:0] VDD=vdd VSS=vss prefix=sg13g2_", {"A": bits("hi_c", 8), "X": bits("hi", 8)},
     "hi: P A-drivers and N B-drivers"),
    (f"{KIT}/sg13g2_buf_2.sym", "name=xblo[8:0] VDD=vdd VSS=vss prefix=sg13g2_", {"A": bits("lo_c", 8), "X": bits("lo", 8)},
     "lo: N A-drivers and P B-drivers"),
    (f"{KIT}/sg13g2_buf_1.sym", "name=xbt[6:0] VDD=vdd VSS=vss prefix=sg13g2_", {"A": bits("t_c", 6), "X": bits("t", 6)},
     "trim code to the trees"),
    # Reference and supply decoupling on chip (VREF comes through 1 ohm and 1 nH of the bench).
    # Each decoupling capacitor sits behind a rsil of about 4.6 ohm (w 8 um, l 4 um): with the
    # bench's 1 nH bond wire a bare 20 pF rings at 1.1 GHz with Q of 7 after every DAC step;
    # the series resistance brings Q to about 1.3 (sqrt(1n/20p) / (1 + 4.6)).
    ("sg13g2_pr/cap_cmim.sym", "name=Cdref model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X",
     {"c0": "vref_dc", "c1": "vss"}, "VREF decoupling, 20 pF: a DAC step draws < 0.5 pC"),
    ("sg13g2_pr/rsil.sym", "name=Rdref w=8e-6 l=4e-6 m=1 b=0 model=rsil body=vss spiceprefix=X",
     {"P": "vref", "M": "vref_dc"}, "its damping resistance, about 4.6 ohm"),
    ("sg13g2_pr/cap_cmim.sym", "name=Cdvdd model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X",
     {"c0": "vdd_dc", "c1": "vss"}, "VDD decoupling, 10 pF, for the buffers' edges"),
    ("sg13g2_pr/rsil.sym", "name=Rdvdd w=8e-6 l=4e-6 m=1 b=0 model=rsil body=vss spiceprefix=X",
     {"P": "vdd", "M": "vdd_dc"}, "its damping resistance, about 4.6 ohm (Q about 1.8 on 1 nH)"),
    # Estimated wire loads of the long nets between the blocks (kit cparasitic).
    ("sg13g2_pr/cap_cpara.sym", "name=Cwclk model=cparasitic C=40f spiceprefix=X", {"c0": "clki", "c1": "vss"},
     "clock net: about 400 um of Metal2 over the macro"),
    ("sg13g2_pr/cap_cpara.sym", "name=Cwsmp model=cparasitic C=20f spiceprefix=X", {"c0": "smp", "c1": "vss"},
     "smp to both switches, about 200 um"),
    ("sg13g2_pr/cap_cpara.sym", "name=Cwhi[8:0] model=cparasitic C=20f spiceprefix=X", {"c0": bits("hi", 8), "c1": "vss"},
     "each hi bit runs to both arrays, about 200 um"),
    ("sg13g2_pr/cap_cpara.sym", "name=Cwlo[8:0] model=cparasitic C=20f spiceprefix=X", {"c0": bits("lo", 8), "c1": "vss"},
     "each lo bit runs to both arrays, about 200 um"),
    ("sg13g2_pr/cap_cpara.sym", "name=Cwcmp model=cparasitic C=10f spiceprefix=X", {"c0": "cmpp", "c1": "vss"},
     "comparator output to its buffer"),
    ("sg13g2_pr/cap_cpara.sym", "name=Cwcmpn model=cparasitic C=10f spiceprefix=X", {"c0": "cmpn", "c1": "vss"},
     "the same on outn"),
]

PORTS = [("ipin", "vinp"), ("ipin", "vinn"), ("ipin", "clk"), ("ipin", "rst_n"), ("opin", "dout[9:0]"),
         ("opin", "dvalid"), ("opin", "cal_done"), ("iopin", "vref"), ("iopin", "vdd"), ("iopin", "vss")]

PDK_SYMBOLS = Path("/opt/pdk/ihp-sg13g2/libs.tech/xschem")


def pins(symbol):
    """{pin: (x, y)} from the symbol's pin boxes."""
    path = HERE / symbol if (HERE / symbol).exists() else PDK_SYMBOLS / symbol
    found = {}
    for x1, y1, x2, y2, name in re.findall(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", path.read_text()):
        found[name] = ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
    if not found:
        raise SystemExit(f"{symbol}: no pins")
    return found


def main():
    lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Lagaz top: written by xschem/mk_lagaz_adc.py from its table; edit the table, not this file.} 0 -200 0 0 0.4 0.4 {}"]
    x, y, label = 0, 0, 0
    for n, (symbol, attributes, nets, comment) in enumerate(INSTANCES):
        x, y = 600 * (n % 4), 500 * (n // 4)
        where = pins(symbol)
        if set(nets) != set(where):
            raise SystemExit(f"{symbol}: pins {sorted(where)} but nets for {sorted(nets)}")
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        lines.append(f"T {{{comment}}} {x - 100} {y - 230} 0 0 0.25 0.25 {{}}")
        for pin, net in nets.items():
            px, py = where[pin]
            label += 1
            lines.append(f"C {{devices/lab_pin.sym}} {x + px:g} {y + py:g} 0 0 {{name=l{label} lab={net}}}")
    for n, (kind, net) in enumerate(PORTS):
        lines.append(f"C {{devices/{kind}.sym}} {-400} {40 * n} 0 0 {{name=p{n + 1} lab={net}}}")
    (HERE / "lagaz_adc.sch").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
