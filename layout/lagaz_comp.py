# lagaz_comp: the comparator core of Lagaz, drawn from the kit's PCells.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lagaz_comp.py
# writes build/gds/lagaz_comp.gds. Arrangement as in "Lagaz architecture", "Layout of the core":
# the window as one serpentine of equal rppd segments, two rows joined through the half segments
# at vcm, a dummy at each end (the long end segments a serpentine of their own beside it); the
# upper tree (MU*) above its row of taps and the lower tree (ML*) below its own, mirrored about
# the window's centre, the crossbar (MX*) on that axis; main and nulling pairs as ABBA/BAAB
# quads with dummies, the second stage, latch and SR latch mirrored about the quads' axis;
# decoupling MIMs over the wiring.
# Wiring: Metal1 straps and gate stubs, Metal2 horizontal tracks (one a net in each row),
# Metal3 vertical spines (one a net): right of the trees, and on the core's axis for its own
# nets, each pair drawn alike (comp_tdec's 1 mV decisions fail on a few fF of difference between
# fn and fp, or on the inputs coupling to the trim nodes); Metal4/5 and TopMetal1 only at the
# MIMs. Every MOS is drawn as single-finger units in parallel (a schematic ng = k device is k
# units, a quad device four units).
import os, re, sys
import pya

ROOT = os.getcwd()
OUT = os.path.join(ROOT, 'build/gds/lagaz_comp.gds')
NETLIST = os.path.join(ROOT, 'build/xschem/lagaz_comp.spice')
STDGDS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds')

# ---- Device sizes of xschem/lagaz_comp.sch (um): w, l, ng; compared with its netlist below ----
SIZES = {
    'MR':   (1.0, 0.13, 1),   # XMR1 XMR2: reset of fn/fp
    'M12':  (8.0, 0.2, 4),    # XM1 XM2: main pair, drawn as 4 units each (quad)
    'MNUL': (5.6, 0.2, 3),    # XMNULP XMNULN: nulling pair, drawn as 4 units each (quad)
    'MTM':  (1.2, 0.13, 1),   # XMTM: main tail
    'MTN':  (0.84, 0.13, 1),  # XMTN: nulling tail
    'MT2':  (6.0, 0.13, 2),   # XMT2: second-stage tail
    'MLP':  (3.0, 0.3, 1),    # XML1 XML2: latch pmos
    'MLN':  (2.0, 0.3, 1),    # XML3 XML4: latch nmos
    'MI':   (4.0, 0.4, 1),    # XMI1 XMI2: second-stage inputs
    'MAZN': (2.0, 0.13, 1),   # XMAZN1 XMAZN2
    'MAZP': (6.0, 0.13, 1),   # XMAZP1 XMAZP2
    'TN12': (0.6, 0.13, 1),   # tree levels 1-2, nmos
    'TP12': (3.0, 0.13, 1),   # tree levels 1-2, pmos
    'TN36': (1.0, 0.13, 1),   # tree levels 3-6 and crossbar, nmos
    'TP36': (5.0, 0.13, 1),   # tree levels 3-6 and crossbar, pmos
    'RW':   (2.0, 0.5),       # XRW1 XRW2: window segments, w, l
    'RC':   (4.0, 0.5),       # XRC1 XRC2: half segments around vcm
    'RB':   (0.5, 19.84),     # XRB*: bottom of the string
    'RT':   (0.5, 20.61),     # XRT*: top of the string
    'CF':   9.0,              # XCFN XCFP, square side
    'CV':   14.0,             # XCV
    'CT':   14.1,             # XCTP XCTN
}
KEYS = [(r'XMR\d$', 'MR'), (r'XM[12]$', 'M12'), (r'XMNUL[PN]$', 'MNUL'), (r'XMTM$', 'MTM'),
        (r'XMTN$', 'MTN'), (r'XMT2$', 'MT2'), (r'XML[12]$', 'MLP'), (r'XML[34]$', 'MLN'),
        (r'XMI[12]$', 'MI'), (r'XMAZN\d$', 'MAZN'), (r'XMAZP\d$', 'MAZP'),
        (r'XM[UL][12][AB]N', 'TN12'), (r'XM[UL][12][AB]P', 'TP12'),
        (r'XM([UL][3-6][AB]|X..)N', 'TN36'), (r'XM([UL][3-6][AB]|X..)P', 'TP36'),
        (r'XRW', 'RW'), (r'XRC', 'RC'), (r'XRB', 'RB'), (r'XRT', 'RT'),
        (r'XCF', 'CF'), (r'XCV', 'CV'), (r'XCT', 'CT')]


def um(v):
    return float(re.sub(r'u$', '', v)) if v.endswith('u') else float(v) * 1e6


def check_sizes():
    """Every sized device of the netlist against SIZES."""
    if not os.path.exists(NETLIST):
        return
    bad = []
    for line in open(NETLIST):
        f = line.split()
        if not f or not f[0].startswith('X'):
            continue
        p = dict(kv.split('=') for kv in f if '=' in kv)
        key = next((k for pat, k in KEYS if re.match(pat, f[0])), None)
        if key is None or 'w' not in p:
            continue
        want = SIZES[key]
        if key.startswith('C'):
            got, want = (round(um(p['w']), 3),), (want,)
        elif key.startswith('R'):
            got = (round(um(p['w']), 3), round(um(p['l']), 3))
        else:
            got = (round(um(p['w']), 3), round(um(p['l']), 3), int(p.get('ng', 1)))
        if tuple(got) != tuple(want):
            bad.append(f'{f[0]}: netlist {got}, table {want}')
    if bad:     # drawn anyway: lvs then names the devices
        print('layout/lagaz_comp.py: SIZES differs from the netlist, update the table:\n  ' +
              '\n  '.join(sorted(set(bad))[:20]), file=sys.stderr)


check_sizes()

# ---- Layout, layers, helpers ----
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = 'sg13g2'
top = ly.create_cell('lagaz_comp')
LAY = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'pSD': (14, 0), 'NWell': (31, 0),
       'M1': (8, 0), 'V1': (19, 0), 'M2': (10, 0), 'V2': (29, 0), 'M3': (30, 0), 'V3': (49, 0),
       'M4': (50, 0), 'V4': (66, 0), 'M5': (67, 0), 'TV1': (125, 0), 'TM1': (126, 0)}
L = {k: ly.layer(*v) for k, v in LAY.items()}
NETS = {}      # (layer, net) -> Region: the short check at the end
ID = pya.DTrans()


def box(lay, x1, y1, x2, y2, net=None, t=ID):
    b = t * pya.DBox(x1, y1, x2, y2)
    top.shapes(L[lay]).insert(b)
    if net:
        NETS.setdefault((lay, net), pya.Region()).insert(b.to_itype(ly.dbu))


def via(n, x, y, t=ID):
    """Cut of via n (1: Metal1-Metal2 .. 4: Metal4-Metal5) at (x, y)."""
    box(f'V{n}', x - 0.095, y - 0.095, x + 0.095, y + 0.095, None, t)


def label(lay, x, y, text):
    n = LAY[lay][0]
    top.shapes(ly.layer(n, 25)).insert(pya.DText(text, x, y))
    top.shapes(ly.layer(n, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


LIB = pya.Library.library_by_name('SG13_dev')
PCV = {}


def pcell(name, **p):
    key = (name, tuple(sorted(p.items())))
    if key not in PCV:
        decl = LIB.layout().pcell_declaration(name)
        full = {q.name: q.default for q in decl.get_parameters()}
        full.update(p)
        PCV[key] = ly.create_cell(name, 'SG13_dev', full)
    return PCV[key]


def place(cell, t):
    top.insert(pya.DCellInstArray(cell.cell_index(), t))


def fmt(v):
    return f'{v:g}u'


def gx(t, x):
    return (t * pya.DPoint(x, 0)).x


def gy(t, y):
    return (t * pya.DPoint(0, y)).y


# ---- Spines: one vertical Metal3 a net, right of the trees (power ones wider); the core's
# own nets (ln, fn, inp, tail, inn, fp, lp) have theirs on the core's axis, each pair mirrored ----
SPX0 = 106.0
CORE = ['inp', 'ln', 'fn', 'trim_p', 'tail', 'trim_n', 'fp', 'lp', 'inn']
# the trim nodes between quiet neighbours (they are slow to recover from a kick)
SPINE_NETS = (['vss', 'az', 'trim_p', 'vcm', 'trim_n', 'azb', 'vdd', 'tailn', 't2', 'strobe', 'strobe_b'] +
              [f'{p}[{k}]' for k in range(5, -1, -1) for p in ('mb', 'mq')] + ['tu', 'tl', 'tq6', 'tb6'])
PAIR = {'fn': 'fp', 'ln': 'lp', 'inp': 'inn', 'trim_p': 'trim_n'}     # drawn alike: same track ends, same spine length
PAIR.update({b: a for a, b in PAIR.items()})
SPINE = {}     # net -> [x, [y of its vias], width]
x = SPX0
for n in SPINE_NETS:
    wide = n in ('vss', 'vdd')
    SPINE[n] = [x + (0.5 if wide else 0.13), [], 1.0 if wide else 0.26]
    x += 1.5 if wide else 0.5
SPX1 = x
TRACKS = []    # (net, y, [x ...], exit): Metal2, one a net in each row; exit to its spine: 'm2' (a pair's
               # to both spines), 'own' (to its own), 'm4' (over Metal4), None


def track(net, y, xs, exit='m2'):
    TRACKS.append((net, y, list(xs), exit if net in SPINE else None))


def draw_tracks():
    for net, y, xs, ex in TRACKS:
        x1, x2 = min(xs) - 0.3, max(xs) + 0.3
        if ex in ('m2', 'own'):
            xs_ = SPINE[net][0]
            xp = SPINE[PAIR[net]][0] if net in PAIR and ex == 'm2' else xs_     # a pair's reach both spines
            x1, x2 = min(x1, xs_ - 0.3, xp - 0.3), max(x2, xs_ + 0.3, xp + 0.3)
            via(2, xs_, y)
            SPINE[net][1].append(y)
        elif ex == 'm4':
            # from the track's left end up to Metal4 and over to the spine
            xe = x1 + 0.15
            via(2, xe, y)
            box('M3', xe - 0.28, y - 0.13, xe + 0.28, y + 0.13, net)
            via(3, xe, y)
            xs_ = SPINE[net][0]
            box('M4', xs_ - 0.3, y - 0.13, xe + 0.3, y + 0.13, net)
            via(3, xs_, y)
            SPINE[net][1].append(y)
        box('M2', x1, y - 0.13, x2, y + 0.13, net)


def draw_spines():
    for net, (x, ys, w) in SPINE.items():
        ys = ys + SPINE[PAIR[net]][1] if net in PAIR else ys
        if ys:
            box('M3', x - w / 2, min(ys) - 0.3, x + w / 2, max(ys) + 0.3, net)


def power(t, y, net, x1, x2):
    """A tie strip's Metal1 (local y, from x1 to x2) carried to its spine."""
    xs = SPINE[net][0]
    gyv = gy(t, y)
    box('M1', min(gx(t, x1), xs - 0.3), gyv - 0.18, max(gx(t, x2), xs + 0.3), gyv + 0.18, net)
    via(1, xs, gyv)
    box('M2', xs - 0.3, gyv - 0.14, xs + 0.3, gyv + 0.14, net)
    via(2, xs, gyv)
    SPINE[net][1].append(gyv)


def taps(t, kind, x1, x2, y, net):
    """A substrate (p) or well (n) tie strip along local y, with its Metal1."""
    box('Activ', x1, y - 0.18, x2, y + 0.18, None, t)
    box('M1', x1, y - 0.18, x2, y + 0.18, net, t)
    for i in range(int((x2 - x1 - 0.46) / 0.5) + 1):
        xc = x1 + 0.23 + i * 0.5
        box('Cont', xc - 0.08, y - 0.08, xc + 0.08, y + 0.08, None, t)
    if kind == 'p':
        box('pSD', x1 - 0.1, y - 0.28, x2 + 0.1, y + 0.28, None, t)


# ---- MOS unit. Local frame: Activ [x0, x0+0.68+l] x [-w, 0], gate contact below, straps up ----
def mos(t, typ, x0, w, l, g, a, b, yg, ya, yb, top_a=None, top_b=None, strap=True):
    """yg, ya, yb: local y of the gate's track and of the tracks of the straps a (left) and b
    (right). top_a/top_b: where a strap ends, if not at its track."""
    place(pcell('nmos' if typ == 'n' else 'pmos', w=fmt(w), l=fmt(l), ng='1'), t * pya.DTrans(x0, -w))
    xg, pw = x0 + 0.34 + l / 2, max(0.3, l)
    box('GatPoly', x0 + 0.34, -w - 0.25, x0 + 0.34 + l, -w - 0.17, None, t)
    box('GatPoly', xg - pw / 2, -w - 0.52, xg + pw / 2, -w - 0.22, None, t)
    box('Cont', xg - 0.08, -w - 0.45, xg + 0.08, -w - 0.29, None, t)
    box('M1', xg - 0.13, yg - 0.18, xg + 0.13, -w - 0.24, g, t)
    via(1, xg, yg, t)
    xa, xb = x0 + 0.15, x0 + 0.53 + l
    if strap:
        for xx, yy, n, tp in ((xa, ya, a, top_a), (xb, yb, b, top_b)):
            box('M1', xx - 0.13, -w, xx + 0.13, tp if tp is not None else yy + 0.18, n, t)
            if yy is not None:
                via(1, xx, yy, t)
    return xg, xa, xb


def stacked(nets, flip=False):
    """Tracks from the devices outward: the pairs' nets at like places about the middle, vss
    between the groups and at both ends, so that each of a pair has neighbours alike; flip puts
    the second of each pair nearer the devices (rows alternate, for straps of like length)."""
    left = sorted((n for n in nets if n in CORE[:4]), key=CORE.index)
    right = sorted((n for n in nets if n in CORE[5:]), key=CORE.index)
    mid = sorted(n for n in nets if n not in left + right + ['vss'])
    if flip:
        left, right = [PAIR[n] for n in left], [PAIR[n] for n in right]
    return ['vss'] + left + (['vss'] + mid if mid else []) + ['vss'] + right + ['vss']


def devrow(t, els, kind, flip):
    """A row of MOS units (x0, w, l, g, a, b) of one kind: gate tracks below, tracks of the
    straps above, a tie strip below the gate tracks. Returns the local y of its top."""
    wmax = max(e[1] for e in els)
    gl = stacked({e[3] for e in els}, flip)
    sl = stacked({n for e in els for n in e[4:6]}, flip)
    yg = {n: -wmax - 0.9 - 0.5 * i for i, n in reversed(list(enumerate(gl)))}     # vias: nearest vss
    ys = {n: 0.6 + 0.5 * i for i, n in reversed(list(enumerate(sl)))}
    pins = {}
    for x0, w, l, g, a, b in els:
        xg, xa, xb = mos(t, kind, x0, w, l, g, a, b, yg[g], ys[a], ys[b])
        pins.setdefault((g, 'g'), []).append(xg)
        pins.setdefault((a, 's'), []).append(xa)
        pins.setdefault((b, 's'), []).append(xb)
    x1, x2 = els[0][0] - 0.6, els[-1][0] + 1.6
    for order, kind_, y0, dy in ((gl, 'g', -wmax - 0.9, -0.5), (sl, 's', 0.6, 0.5)):
        for i, n in enumerate(order):
            xs = pins.get((n, kind_), []) + pins.get((PAIR.get(n), kind_), [])    # a pair's tracks alike
            track(n, gy(t, y0 + dy * i), [gx(t, v) for v in xs or [x1 + 0.3, x2 - 0.3]])
    yt = -wmax - 0.9 - 0.5 * (len(gl) - 1) - 0.75
    net = 'vss' if kind == 'n' else 'vdd'
    taps(t, kind == 'n' and 'p' or 'n', x1, x2, yt, net)
    power(t, yt, net, x1, x2)
    if kind == 'p':
        box('NWell', x1 - 0.4, yt - 0.6, x2 + 0.4, 0.31, None, t)
        box('pSD', els[0][0] - 0.18, -wmax - 0.3, els[-1][0] + 1.1, 0.3, None, t)
    return 0.6 + 0.5 * (len(sl) - 1) + 0.4, yt - 0.6


def tgrow(t, cols, gn, gp, gap, pads, xl=None):
    """A row of T-gates: nmos below with their gate tracks gn, pmos above with gp, straps
    through the gap (tracks: net -> local y). Nets in pads get a pad at local y 0.6 and come
    in on Metal3. cols: (x0, (wn, ln), (wp, lp), gate_n, gate_p, a, b).
    Returns the local y of the pmos, {pad net: x}, {net: x of its straps}, (bottom, top)."""
    G = max(gap.values()) + 0.9
    wn = max(c[1][0] for c in cols)
    wp = max(c[2][0] for c in cols)
    yn = {n: -wn - 0.9 - 0.5 * i for i, n in enumerate(gn)}
    yp = {n: -wp - 0.9 - 0.5 * i for i, n in enumerate(gp)}
    tp = t * pya.DTrans(pya.DTrans.M0, 0, G)
    padx = {}
    sx = {}
    for x0, (w1, l1), (w2, l2), g1, g2, a, b in cols:
        ya = 0.6 if a in pads else gap[a]
        yb = 0.6 if b in pads else gap[b]
        mos(t, 'n', x0, w1, l1, g1, a, b, yn[g1], ya, yb, G + 0.3, G + 0.3)
        mos(tp, 'p', x0, w2, l2, g2, a, b, yp[g2], None, None, strap=False)
        for n, xx in ((a, x0 + 0.15), (b, x0 + 0.53 + l1)):
            if n in pads:
                padx[n] = gx(t, xx)
                yy = gy(t, 0.6)
                box('M2', gx(t, xx) - 0.13, yy - 0.28, gx(t, xx) + 0.13, yy + 0.28, n)
                via(2, gx(t, xx), yy)
            else:
                sx.setdefault(n, []).append(gx(t, xx))
    for n, y in yn.items():
        track(n, gy(t, y), [gx(t, c[0] + 0.34 + c[1][1] / 2) for c in cols if c[3] == n])
    for n, y in yp.items():
        track(n, gy(tp, y), [gx(t, c[0] + 0.34 + c[2][1] / 2) for c in cols if c[4] == n])
    x1, x2 = cols[0][0] - 0.6 if xl is None else xl, cols[-1][0] + 1.5
    ypt = min(yn.values()) - 0.75
    taps(t, 'p', x1, x2, ypt, 'vss')
    power(t, ypt, 'vss', x1, x2)
    ynt = min(yp.values()) - 0.75
    taps(tp, 'n', x1, x2, ynt, 'vdd')
    power(tp, ynt, 'vdd', x1, x2)
    box('NWell', x1 - 0.4, ynt - 0.6, x2 + 0.4, 0.31, None, tp)
    box('pSD', cols[0][0] - 0.18, -wp - 0.3, cols[-1][0] + 0.99, 0.3, None, tp)
    return G, padx, sx, (ypt - 0.3, G - ynt + 0.6)


# ---- The string: two rows of window segments joined through the half segments ----
P = 1.6                        # column pitch of the window and of the trees
rw, rl = SIZES['RW']
HL = rl + 0.86                 # head-to-head length of a segment turned by 90 degrees
X = [0.15] + [((2 * k - 1) * P + HL) / 2 for k in range(1, 63)] + [62 * P + HL - 0.15]   # tap x, by column
ROWY = (0.0, 3.0)              # bottom of row 0 (tap[0..63], left to right) and row 1 (tap[64..127], back)


def tapname(r, c):
    return f'tap[{c}]' if r == 0 else f'tap[{127 - c}]'


for r in range(2):
    y0 = ROWY[r]
    for s in range(-1, 63):                  # s = -1: the dummy at this end of the string
        place(pcell('rppd', w=fmt(rw), l=fmt(rl)), pya.DTrans(pya.DTrans.R90, s * P + rl + 0.43, y0))
    for k in range(1, 63):                   # bridges between segments: taps
        box('M1', (k - 1) * P + HL - 0.28, y0 + 0.02, k * P + 0.28, y0 + rw - 0.02, tapname(r, k))
    box('M1', -P + 0.02, y0 + 0.02, -P + HL - 0.02, y0 + rw - 0.02, 'vss')      # dummy shorted, on vss
    box('M1', -2.6, y0 + 0.7, -P + 0.3, y0 + 1.3, 'vss')
    for c in range(64):                      # each tap up (row 1) or down (row 0) on Metal3
        via(1, X[c], y0 + 1.0)
        box('M2', X[c] - 0.13, y0 + 0.72, X[c] + 0.13, y0 + 1.28, tapname(r, c))
        via(2, X[c], y0 + 1.0)
rcw, rcl = SIZES['RC']
XRC = 62 * P + HL + 0.85
place(pcell('rppd', w=fmt(rcw), l=fmt(rcl)), pya.DTrans(XRC, 0.6))
place(pcell('rppd', w=fmt(rcw), l=fmt(rcl)), pya.DTrans(XRC, 3.5))
box('M1', 62 * P + HL - 0.28, 0.17, XRC + 0.3, 0.47, 'tap[63]')
box('M1', XRC + 0.02, 0.6 + rcl + 0.13, XRC + rcw - 0.02, 3.5 - 0.13, 'vcm')
box('M1', 62 * P + HL - 0.28, 3.5 + rcl + 0.13, XRC + 0.3, 3.5 + rcl + 0.43, 'tap[64]')
YVCM = 2.25
via(1, XRC + rcw - 0.3, YVCM)
track('vcm', YVCM, [XRC + rcw - 0.3])
# the long segments on the left: a serpentine from vss (bottom) to tap[0], and tap[127] to vref
rbw, rbl = SIZES['RB']
rtw, rtl = SIZES['RT']
XLR = -4.0                                   # right end of the long segments
YB = [1.0 - 1.4 * (10 - i) for i in range(11)]     # RB0 .. RB10, RB10 ends at tap[0]
YT = [4.0 + 1.4 * i for i in range(5)]             # RT0 .. RT4, RT0 starts at tap[127]
for yy, ll in [(YB[0] - 1.4, rbl)] + [(v, rbl) for v in YB] + [(v, rtl) for v in YT] + [(YT[-1] + 1.4, rtl)]:
    place(pcell('rppd', w=fmt(rbw), l=fmt(ll)), pya.DTrans(pya.DTrans.R90, XLR - 0.43, yy - rbw / 2))


def hbar(side, l, y1, y2, net):
    """Metal1 over the heads on one side of two long segments, joining them."""
    x1 = XLR - l - 0.86 if side == 'l' else XLR - 0.3
    box('M1', x1 + 0.02, min(y1, y2) - 0.23, x1 + 0.28, max(y1, y2) + 0.23, net)


for i in range(10):                          # RB i to RB i+1: right heads for even i, left for odd
    hbar('r' if i % 2 == 0 else 'l', rbl, YB[i], YB[i + 1], f'sb{i + 1}')
for i in range(4):                           # RT i to RT i+1: left heads for even i
    hbar('l' if i % 2 == 0 else 'r', rtl, YT[i], YT[i + 1], f'st{i + 1}')
XL = XLR - max(rbl, rtl) - 0.86 - 0.7        # the vss line on the left
ylo, yhi = YB[0] - 2.4, YT[-1] + 2.4
box('M1', XL - 0.2, ylo - 0.2, XL + 0.2, yhi + 0.2, 'vss')
box('M1', XL - 0.2, ylo - 0.2, -2.2, ylo + 0.2, 'vss')
box('M1', XL - 0.2, yhi - 0.2, -2.2, yhi + 0.2, 'vss')
box('M1', -2.6, ylo - 0.2, -2.2, yhi + 0.2, 'vss')
box('M1', XL - 0.2, YB[0] - 0.2, XLR - rbl - 0.86 + 0.28, YB[0] + 0.2, 'vss')        # RB0's left head
for yy, ll, y2 in ((YB[0] - 1.4, rbl, ylo), (YT[-1] + 1.4, rtl, yhi)):             # the dummies
    hbar('l', ll, yy, y2, 'vss')
    hbar('r', ll, yy, y2, 'vss')
label('M1', XLR - rtl - 0.86 + 0.15, YT[4], 'vref')
for net, yy in (('tap[0]', YB[10]), ('tap[127]', YT[0])):      # the window's ends, over the dummies
    box('M2', XLR - 0.35, yy - 0.13, X[0] + 0.13, yy + 0.13, net)
    via(1, XLR - 0.15, yy)

# ---- The trees: the upper one above row 1, the lower its mirror image below row 0 ----
TN, TP = SIZES['TN12'][:2], SIZES['TP12'][:2]
TN3, TP3 = SIZES['TN36'][:2], SIZES['TP36'][:2]


def order(lev, j):
    """Row B in the order of the tree: a node's A subtree, its two T-gates, its B subtree."""
    if lev == 1:
        return []
    return order(lev - 1, j) + [(lev, j, 'A'), (lev, j, 'B')] + order(lev - 1, j + (64 >> lev))


def tree(t, r, p, out):
    """One tree in frame t (local y = 0 at row A's nmos). r: its row of the string; p: the
    prefix of its nodes (u or l); out: its output (tu or tl)."""
    node = lambda lev, j: out if lev == 6 else f'{p}{lev}[{j}]'
    # row A: level 1, one T-gate under each tap; level-1 A gates for m < 32 (tap[64+m] / tap[63-m])
    cols, gap = [], {}
    for c in range(64):
        m = 63 - c
        gn, gp = ('mb[5]', 'mq[5]') if m < 32 else ('mq[5]', 'mb[5]')
        cols.append((X[c] - 0.15, TN, TP, gn, gp, tapname(r, c), node(1, m % 32)))
    for j in range(32):
        gap[node(1, j)] = 1.3 + 0.5 * j
    taps_ = {tapname(r, c) for c in range(64)}
    GA, padx, sxA, extA = tgrow(t, cols, ['mb[5]', 'mq[5]'], ['mb[5]', 'mq[5]'], gap, taps_, xl=-2.6)
    gapA = gap
    ys = ROWY[r] + 1.0
    for n, xx in padx.items():                # the taps on Metal3, from the string to the pads
        yp = gy(t, 0.6)
        box('M3', xx - 0.13, min(ys, yp) - 0.15, xx + 0.13, max(ys, yp) + 0.15, n)
    # row B: levels 2 to 6
    tB = t * pya.DTrans(0, extA[1] + 1.0 + TN3[0] + 0.9 + 0.5 * 9 + 0.75 + 0.3)
    cols, gap = [], {}
    for i, (lev, j, s) in enumerate(order(6, 0)):
        b = 6 - lev
        gn, gp = (f'mb[{b}]', f'mq[{b}]') if s == 'A' else (f'mq[{b}]', f'mb[{b}]')
        src = node(lev - 1, j if s == 'A' else j + (64 >> lev))
        wn, wp = (TN, TP) if lev == 2 else (TN3, TP3)
        cols.append((X[i + 1] - 0.15, wn, wp, gn, gp, src, node(lev, j)))
    k = 0
    for lev in range(2, 7):
        for j in range(64 >> lev):
            gap[node(lev, j)] = 1.3 + 0.5 * k
            k += 1
    bits = [f'{q}[{b}]' for b in range(4, -1, -1) for q in ('mb', 'mq')]
    u1 = {node(1, j) for j in range(32)}
    GB, padB, sxB, extB = tgrow(tB, cols, bits, bits, gap, u1)
    for j in range(32):                       # level-1 outputs: row A's track, up on Metal3 to row B
        n = node(1, j)
        xx = padB[n]
        ya, yb = gy(t, gapA[n]), gy(tB, 0.6)
        track(n, ya, sxA[n] + [xx], None)
        via(2, xx, ya)
        box('M3', xx - 0.13, min(ya, yb) - 0.15, xx + 0.13, max(ya, yb) + 0.15, n)
    for lev in range(2, 7):
        for j in range(64 >> lev):
            n = node(lev, j)
            track(n, gy(tB, gap[n]), sxB[n])
    return gy(tB, extB[1])


YA = ROWY[1] + rw + 0.65 + TN[0] + 0.9 + 0.5 + 0.75 + 0.28      # row A's tie strip 0.45 above the string's implants
T_UP = pya.DTrans(0, YA)
T_LO = pya.DTrans(pya.DTrans.M0, 0, 5.0) * T_UP
ytree_top = tree(T_UP, 1, 'u', 'tu')
ytree_bot = tree(T_LO, 0, 'l', 'tl')

# ---- The crossbar, on the trees' axis right of the spines; its tracks leave over Metal4 ----
TX = pya.DTrans(SPX1 + 2.0, -5.0)
xcols = []
for i, (g1, g2, a, b) in enumerate((('tq6', 'tb6', 'tu', 'trim_p'), ('tb6', 'tq6', 'tu', 'trim_n'),
                                    ('tq6', 'tb6', 'tl', 'trim_n'), ('tb6', 'tq6', 'tl', 'trim_p'))):
    xcols.append((i * P, TN3, TP3, g1, g2, a, b))
ntr = len(TRACKS)
xgap = {'tu': 0.6, 'tl': 1.1, 'trim_p': 1.6, 'trim_n': 2.1}
_, _, sxX, _ = tgrow(TX, xcols, ['tq6', 'tb6'], ['tq6', 'tb6'], xgap, set())
for n, yx in xgap.items():
    track(n, gy(TX, yx), sxX[n])
TRACKS[ntr:] = [(n, y, xs, 'm4' if e else None) for n, y, xs, e in TRACKS[ntr:]]

# ---- The core: quads, second stage and latch, reset and az switches, in rows above the upper tree ----
w12, l12, _ = SIZES['M12']
wnu, lnu, _ = SIZES['MNUL']
XC = 92.0                                    # the core's axis
for n, dx in (('ln', -3.0), ('fn', -2.0), ('inp', -1.0), ('tail', 0.0), ('inn', 1.0), ('fp', 2.0), ('lp', 3.0)):
    SPINE[n] = [XC + dx, [], 0.26]
U = {'A': ('inp', 'tail', 'fn'), 'B': ('inn', 'tail', 'fp'),          # main pair: gate, source, drain
     'C': ('trim_p', 'tailn', 'fp'), 'E': ('trim_n', 'tailn', 'fn'),  # nulling pair
     'D': ('vss', 'vss', 'vss')}                                      # dummy


def mirrored(units, pitch, w_l):
    """Units centred about the axis, left to right; the right half mirrored (straps exchanged)."""
    n = len(units)
    out = []
    for i, u in enumerate(units):
        w, l, g, a, b = w_l(u)
        if i >= n / 2:
            a, b = b, a
        out.append((XC + (i - (n - 1) / 2) * pitch - (0.68 + l) / 2, w, l, g, a, b))
    return out


def quadrow(pattern, w, l):
    return mirrored(pattern, P, lambda ch: (w, l, *U[ch]))


def sym(units):
    return mirrored(units, 2.0, lambda u: u)


def unit(key, g, a, b, split=1):
    w, l = SIZES[key][:2]
    return (w / split, l, g, a, b)


rows = [('n', quadrow('DCEECD', wnu / 4, lnu)), ('n', quadrow('DECCED', wnu / 4, lnu)),   # nulling pair first:
        ('n', quadrow('DABBAD', w12 / 4, l12)), ('n', quadrow('DBAABD', w12 / 4, l12)),   # no inp/inn over trim
        ('n', sym([unit('MAZN', 'az', 'inp', 'vcm'), unit('MI', 'fn', 'vss', 'lp'), unit('MLN', 'ln', 'vss', 'lp'),
                   unit('MTM', 'strobe', 'vss', 'tail'), unit('MTN', 'strobe', 'vss', 'tailn'),
                   unit('MLN', 'lp', 'vss', 'ln'), unit('MI', 'fp', 'vss', 'ln'), unit('MAZN', 'az', 'inn', 'vcm')])),
        ('p', sym([unit('MAZP', 'azb', 'inp', 'vcm'), unit('MR', 'strobe', 'vdd', 'fn'), unit('MLP', 'ln', 't2', 'lp'),
                   unit('MT2', 'strobe_b', 'vdd', 't2', 2), unit('MT2', 'strobe_b', 'vdd', 't2', 2),
                   unit('MLP', 'lp', 't2', 'ln'), unit('MR', 'strobe', 'vdd', 'fp'), unit('MAZP', 'azb', 'inn', 'vcm')]))]
y = ycore_bot = ytree_top + 1.5
for i, (kind, els) in enumerate(rows):
    wmax = max(e[1] for e in els)
    ngate = len(stacked({e[3] for e in els}))
    ybot = wmax + 0.9 + 0.5 * (ngate - 1) + 0.75 + 0.6      # below local 0: gate tracks and tie strip
    ytop, _ = devrow(pya.DTrans(0, y + ybot), els, kind, i % 2 == 1)
    y += ybot + ytop + 1.0
ycore_top = y

# ---- Decoupling MIMs over the spines: top plate to its spine through TopVia1 .. Via3 ----
def mim(net, side, x0, y0, vss=None):
    """A cap_cmim whose top plate reaches its spine above its top edge; the bottom plate goes
    down to the vss spine, or at vss = [(x, y)] to vss tracks on Metal2."""
    place(pcell('cmim', w=fmt(side), l=fmt(side)), pya.DTrans(x0, y0))
    xs, ys = SPINE[net][0], y0 + side + 1.2
    box('TM1', min(xs - 0.82, x0 + 1.0), y0 + side - 1.0, max(xs + 0.82, x0 + side - 1.0), ys + 0.63, net)
    box('TV1', xs - 0.21, ys - 0.21, xs + 0.21, ys + 0.21)
    box('M5', xs - 0.31, ys - 0.31, xs + 0.31, ys + 0.31, net)
    via(4, xs, ys)
    box('M4', xs - 0.13, ys - 0.28, xs + 0.13, ys + 0.28, net)
    via(3, xs, ys)
    SPINE[net][1].append(ys)
    for xv, yv in vss or [(SPINE['vss'][0], y0 + 1.0), (SPINE['vss'][0], y0 + side - 1.0)]:
        via(4, xv, yv)
        box('M4', xv - 0.3, yv - 0.28, xv + 0.3, yv + 0.28, 'vss')
        via(3, xv, yv)
        if vss:
            box('M3', xv - 0.28, yv - 0.13, xv + 0.28, yv + 0.13, 'vss')
            via(2, xv, yv)
        else:
            SPINE['vss'][1].append(yv)


# fn and fp: mirrored about the core's axis, over the core, bottom plates to vss tracks under them.
# Each bottom plate is the MIM plus 0.6 um of Metal5 a side (10.2 um square), so the two run
# side by side for more than 10 um and need 0.6 um between them (M5.f): MIMs 1.0 um off the axis
# leave 0.8 um.
cf = SIZES['CF']
ym = ycore_bot + 4.0
GAPF = 1.0
vt = [y for n, y, xs, e in TRACKS if n == 'vss' and ym + 1.0 < y < ym + cf - 1.0 and min(xs) < XC - 4.0 < XC + 4.0 < max(xs)]
mim('fn', cf, XC - GAPF - cf, ym, [(XC - 4.0, vt[0]), (XC - 4.0, vt[-1])])
mim('fp', cf, XC + GAPF, ym, [(XC + 4.0, vt[0]), (XC + 4.0, vt[-1])])
XM = SPX0 + 0.7
mim('vcm', SIZES['CV'], XM, 12.0)
yy = -12.0
for net in ('trim_p', 'trim_n'):
    yy -= SIZES['CT'] + 5.0
    mim(net, SIZES['CT'], XM, yy)

# ---- Kit standard cells: one row above the core, the SR latch on the core's axis with its
# halves mirrored. Pins go up on Metal3 to tracks above the row; the latch's inputs, and its
# cross-coupled pins under their Y, go down to tracks below it.
std = pya.Layout()
std.read(STDGDS)
CELLS = []
for k in range(5, -1, -1):
    CELLS += [('sg13g2_xnor2_1', {'Y': f'm[{k}]', 'A': f't[{k}]', 'B': 'tq6'}),
              ('sg13g2_inv_1', {'Y': f'mb[{k}]', 'A': f'm[{k}]'}),
              ('sg13g2_inv_2', {'Y': f'mq[{k}]', 'A': f'mb[{k}]'})]
CELLS += [('sg13g2_inv_1', {'Y': 'tb6', 'A': 't[6]'}), ('sg13g2_inv_2', {'Y': 'tq6', 'A': 'tb6'}),
          ('sg13g2_nor2b_2', {'Y': 'strobe', 'A': 'clk', 'B_N': 'en'}), ('sg13g2_inv_2', {'Y': 'strobe_b', 'A': 'strobe'}),
          ('sg13g2_inv_1', {'Y': 'azb', 'A': 'az'})]
LATCH = [('sg13g2_nor2_1', {'Y': 'outp', 'A': 'ln', 'B': 'outn'}), ('sg13g2_nor2_1', {'Y': 'outn', 'A': 'lp', 'B': 'outp'})]
PORTS_IN = {'clk', 'en', 'az', 'outp', 'outn'} | {f't[{k}]' for k in range(7)}
width = lambda name: std.cell(name).dbbox_per_layer(std.layer(189, 4)).width()     # the cell's boundary
ysc = ycore_top + 3.5
xc = xsc0 = round(XC - sum(width(n) for n, _ in CELLS + LATCH[:1]), 3)
pinx = {}
below = []
for i, (name, pins) in enumerate(CELLS + LATCH):
    src, w = std.cell(name), width(name)
    c = ly.cell(name) or ly.create_cell(name)
    if c.is_empty():
        c.copy_tree(src)
    mirror = i == len(CELLS) + 1
    top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DTrans.M90, xc + w, ysc) if mirror else pya.DTrans(xc, ysc)))
    texts = {s_.text_string: s_.dtext.position() for s_ in src.shapes(std.layer(8, 25)).each()}
    for pn, net in pins.items():
        bb = next(s_.dbbox() for s_ in src.shapes(std.layer(8, 2)).each() if s_.dbbox().contains(texts[pn]))
        cx, cy = round(bb.center().x / 0.005) * 0.005, round(bb.center().y / 0.005) * 0.005
        xx, yy = (xc + w - cx if mirror else xc + cx), ysc + cy
        via(1, xx, yy)
        box('M2', xx - 0.13, yy - 0.28, xx + 0.13, yy + 0.28, net)
        via(2, xx, yy)
        if name == 'sg13g2_nor2_1' and pn in 'AB':
            below.append((pn, net, xx, yy))
        else:
            pinx.setdefault(net, []).append((xx, yy))
    xc = round(xc + w, 3)
power(ID, ysc, 'vss', xsc0, xc + 0.5)
power(ID, ysc + 3.78, 'vdd', xsc0, xc + 0.5)
YTOP = {}
xj = {net: xsc0 - 1.0 if xx < XC else xc + 2.0 for pn, net, xx, _ in below if pn == 'B'}   # the row's ends
for i, (net, pl) in enumerate(sorted(pinx.items(), key=lambda kv: min(p[0] for p in kv[1]))):
    yt = ysc + 4.7 + 0.5 * i
    for xx, yy in pl:
        box('M3', xx - 0.13, yy - 0.15, xx + 0.13, yt + 0.15, net)
        via(2, xx, yt)
    track(net, yt, [p[0] for p in pl] + ([xj[net]] if net in xj else []))
    if net in xj:
        via(2, xj[net], yt)
    if net in PORTS_IN:
        label('M3', pl[0][0], pl[0][1], net)
    YTOP[net] = yt
for pn, net, xx, yy in below:                  # each pair on one level, mirrored
    yb = ysc - (1.0 if pn == 'A' else 1.5)
    box('M3', xx - 0.13, yb - 0.15, xx + 0.13, yy + 0.15, net)
    via(2, xx, yb)
    if pn == 'A':                              # ln, lp: each to its spine on the axis
        track(net, yb, [xx], 'own')
    else:                                      # outn, outp: up to the net's track at an end of the row
        track(net, yb, [xx, xj[net]])
        via(2, xj[net], yb)
        box('M3', xj[net] - 0.13, yb - 0.15, xj[net] + 0.13, YTOP[net] + 0.15, net)

# ---- Wires, spines, ports ----
draw_tracks()
draw_spines()
for n in ('inp', 'inn', 'vdd', 'vss'):
    x, ys, w = SPINE[n]
    label('M3', x, max(ys), n)


# ---- Short check: shapes of two nets that touch on one metal ----
def shorts():
    found = []
    for lay in ('M1', 'M2', 'M3', 'M4', 'M5', 'TM1'):
        nets = [(n, r.merged()) for (l_, n), r in NETS.items() if l_ == lay]
        for n, r in nets:
            rest = pya.Region()
            for m, q in nets:
                if m != n:
                    rest += q
            hit = r.interacting(rest)
            if not hit.is_empty():
                found.append(f'{lay} {n}: {hit.bbox().to_dtype(ly.dbu)}')
    return found


found = shorts()
if found:
    print('layout/lagaz_comp.py: nets touch:\n  ' + '\n  '.join(found[:20]), file=sys.stderr)
    sys.exit(1)
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print('wrote', OUT)
