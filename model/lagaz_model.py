"""Behavioural model of the Lagaz converter: top-plate sampling and charge
redistribution on the split-MSB arrays (the architecture, sections Conversion
and Model). Nothing here runs a simulator; the parameters come from block runs
(benches/modelbench.py) or from a test.

Arrays. One side is the lagaz_cdac netlist: units of cap_cmim between the top
plate and a bottom-plate net; each net is driven from one control pin (dn[k]
or up[k]) through n inverters whose last stage swings between GND and VREF,
so the net starts at VREF when n is odd (the A half) and at GND when n is
even (the B half), and moves to the other rail when its pin is 1. Nets tied
to VREF or GND carry the dummies. Every unit i has its own draw

    C_i = C_u,i * (1 + sigma_i * z_i),   sigma_i = 1 % / sqrt(area_i in um^2),   z_i ~ N(0, 1)

and a side's total is C_tot = C_side + Cp, C_side the sum of all its units,
dummies included, Cp the top-plate parasitic.

Top level (lagaz_adc): P array dn = hi, up = lo; N array dn = lo, up = hi.

Sampling, on each side s (p, n), input u_s = v_in,s - vcm:

    v_s = vcm + a0 + a1 u_s + a2 u_s^2 + a3 u_s^3 + tau du_s/dt + e_ktc,s
    e_ktc,s ~ N(0, sqrt(k T / C_tot,s))

(the held value of the bootstrapped switch as fitted from its transistor run,
then the 2kT/C noise of the two sides).

Redistribution: a group of capacitance C_g whose bottom plate moves by dV_g
moves its side's top plate by  dv_s = dV_g * C_g / C_tot,s  (charge on the
floating top plate is conserved).

Decisions k = 9 .. 0: b_k = 1 when  v_p - v_n + V_os + e_cmp > 0,
e_cmp ~ N(0, sigma_cmp) afresh at every decision, V_os the residual offset
after trim. After b_k (k >= 1) the controller sets hi[k-1] when b_k = 1 (P's
A group k-1 falls, N's B group k-1 rises) or lo[k-1] when b_k = 0. The code
is sum b_k 2^k, offset binary.

Ideal arrays (2 x (256 .. 1) + 2 dummies = 1024 units a side) give
LSB = 2 VREF C_u / C_tot and a full scale of +-512 LSB = +-VREF/(1 + Cp/C_side)
(the converter's own, IEEE Std 1241 full-scale range); its last transitions
sit at +-511 LSB = +-0.898 V/(1 + Cp/C_side) for VREF = 0.9 V.
"""

import math
import re
from dataclasses import dataclass, field

import numpy as np

K_BOLTZMANN = 1.380649e-23      # J/K
BITS = 10
# Kit facts for cap_cmim: 1.5 fF/um^2 and 40 aF/um of perimeter;
# sigma(dC/C) = 1 %/sqrt(area in um^2).
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 40e-18
CMIM_MATCH_UM = 0.01


class ModelError(ValueError):
    """A netlist or a parameter that the model cannot be built from."""


# ---------------------------------------------------------------------------
# The array, read from the lagaz_cdac netlist

@dataclass
class Group:
    """Units on one bottom-plate net. pin: ("dn", k), ("up", k) or None for a
    net tied to a rail; start: the net's level before its pin rises,
    as a fraction of VREF (1 or 0)."""
    net: str
    pin: tuple
    start: int
    areas_um2: list = field(default_factory=list)
    perims_um: list = field(default_factory=list)


@dataclass
class ArrayNetlist:
    groups: list
    units: int

    def by_pin(self, name, k):
        return [g for g in self.groups if g.pin == (name, k)]

    @property
    def bits(self):
        """Decisions a conversion: one more than the control pins' bits."""
        return max(g.pin[1] for g in self.groups if g.pin) + 2


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ModelError(f"not a number: {text!r}")
    return float(match.group(1)) * _SI.get(match.group(2) or "", 1.0)


def subckt_lines(text, cell):
    """The device lines of .subckt `cell` (continuations joined), and its ports."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, ports, inside = [], None, False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, words[2:]
        elif head == ".ends" and inside:
            return body, ports
        elif inside:
            body.append(words)
    raise ModelError(f"no complete .subckt {cell} in the netlist")


def _params(words):
    return {w.split("=", 1)[0].lower(): w.split("=", 1)[1] for w in words if "=" in w}


def read_array(text, cell="lagaz_cdac"):
    """The groups of one array side from its netlist text: unit counts and
    areas per bottom-plate net, and for each net the pin that drives it, traced
    through its inverters, with the net's start level."""
    body, ports = subckt_lines(text, cell)
    if "top" not in ports:
        raise ModelError(f"{cell} has no port top")
    caps, mos = {}, []
    for words in body:
        p = _params(words)
        model = next((w for w in words[1:] if "=" not in w and w.startswith(("cap_cmim", "sg13_"))), None)
        if model == "cap_cmim":
            a, b = words[1], words[2]
            if "top" not in (a, b):
                continue
            net = b if a == "top" else a
            if p.get("m", "1") not in ("1", "1.0"):
                raise ModelError(f"{words[0]}: m={p['m']} (units must be instances of their own)")
            w_um, l_um = _number(p["w"]) * 1e6, _number(p["l"]) * 1e6
            caps.setdefault(net, ([], []))
            caps[net][0].append(w_um * l_um)
            caps[net][1].append(2 * (w_um + l_um))
        elif model and "mos" in model:
            d, g, s = words[1], words[2], words[3]
            mos.append((d, g, s, "pmos" in model))
    if not caps:
        raise ModelError(f"{cell}: no cap_cmim on top")

    pin_re = re.compile(r"^(dn|up)\[(\d+)\]$")

    def trace(net, depth=0):
        """(pin, inversions, high rail) of the inverter chain that drives net."""
        if depth > 4:
            raise ModelError(f"{cell}: no pin found within 4 stages before {net}")
        drivers = [m for m in mos if net in (m[0], m[2]) and m[1] != net]
        gates = {m[1] for m in drivers}
        if len(drivers) != 2 or len(gates) != 1 or {m[3] for m in drivers} != {True, False}:
            raise ModelError(f"{cell}: net {net} is not driven by one inverter ({len(drivers)} MOS, gates {sorted(gates)})")
        pmos = next(m for m in drivers if m[3])
        rail = pmos[2] if pmos[0] == net else pmos[0]
        gate = gates.pop()
        hit = pin_re.match(gate)
        if hit:
            return (hit.group(1), int(hit.group(2))), 1, rail
        pin, n, _ = trace(gate, depth + 1)
        return pin, n + 1, rail

    groups, units = [], 0
    for net, (areas, perims) in sorted(caps.items()):
        units += len(areas)
        if net in ("vref", "vss"):
            groups.append(Group(net, None, 1 if net == "vref" else 0, areas, perims))
            continue
        pin, inversions, rail = trace(net)
        if rail != "vref":
            raise ModelError(f"{cell}: the last stage before {net} swings to {rail}, not vref")
        groups.append(Group(net, pin, 1 if inversions % 2 else 0, areas, perims))
    pins = [g.pin for g in groups if g.pin]
    if len(pins) != len(set(pins)):
        raise ModelError(f"{cell}: a pin drives two nets: {sorted(pins)}")
    return ArrayNetlist(groups, units)


# ---------------------------------------------------------------------------
# Parameters and one realisation of the two arrays

@dataclass
class Params:
    vref_v: float
    vcm_v: float
    cp_f: float                   # top-plate parasitic of one side
    temp_c: float = 27.0
    noise_cmp_v: float = 0.0      # comparator, input-referred rms (a .noise estimate)
    vos_v: float = 0.0            # residual offset after trim
    boot: tuple = (0.0, 1.0, 0.0, 0.0, 0.0)   # a0 (V), a1, a2 (1/V), a3 (1/V^2), tau (s)
    ktc: bool = True


def unit_capacitance_f(area_um2, perim_um):
    return CMIM_F_PER_UM2 * area_um2 + CMIM_F_PER_UM * perim_um


@dataclass
class Side:
    """One side drawn: the capacitance of each group, and C_side."""
    caps_f: list                  # parallel to the netlist's groups
    c_side_f: float


def draw_side(array, rng=None):
    """Per-unit draws (rng None: nominal units)."""
    caps = []
    for g in array.groups:
        area = np.asarray(g.areas_um2)
        c_u = unit_capacitance_f(area, np.asarray(g.perims_um))
        if rng is not None:
            sigma = CMIM_MATCH_UM / np.sqrt(area)
            c_u = c_u * (1 + sigma * rng.standard_normal(area.size))
        caps.append(float(np.sum(c_u)))
    return Side(caps, float(sum(caps)))


def steps_v(array, side, params, control):
    """Top-plate step of one side for each bit when a control pin rises:
    {k: volts}. control maps the array's pin names to the top level's lines:
    for P {"dn": "hi", "up": "lo"}, for N {"dn": "lo", "up": "hi"}; returned
    as {("hi", k): dv, ("lo", k): dv}."""
    c_tot = side.c_side_f + params.cp_f
    out = {}
    for g, c in zip(array.groups, side.caps_f):
        if g.pin is None:
            continue
        name, k = g.pin
        d_v = (1 - 2 * g.start) * params.vref_v        # to the other rail
        key = (control[name], k)
        out[key] = out.get(key, 0.0) + d_v * c / c_tot
    return out


P_CONTROL = {"dn": "hi", "up": "lo"}
N_CONTROL = {"dn": "lo", "up": "hi"}


def full_scale_v(array, params):
    """+-2^(bits-1) LSB of the nominal arrays: VREF * units C_u / (C_side + Cp)
    for units = 2^bits (1024 for Lagaz)."""
    side = draw_side(array)
    c_unit = side.c_side_f / array.units
    lsb = 2 * params.vref_v * c_unit / (side.c_side_f + params.cp_f)
    return 2 ** (array.bits - 1) * lsb


def ktc_rms_v(c_f, temp_c):
    """sqrt(k T / C) of one side."""
    return math.sqrt(K_BOLTZMANN * (temp_c + 273.15) / c_f)


def held_v(u_v, slope_v_per_s, params):
    """The sampled top plate less vcm, from the switch's fit."""
    a0, a1, a2, a3, tau = params.boot
    return a0 + a1 * u_v + a2 * u_v ** 2 + a3 * u_v ** 3 + tau * slope_v_per_s


def convert(vin_v, slope_v_per_s, array, sides, params, rng=None):
    """Codes for differential inputs vin_v (an array, volts; each side gets
    vcm +- vin/2) with input slopes d(vin)/dt; sides = (P, N) drawn. rng None:
    no noise (kT/C, comparator)."""
    vin = np.asarray(vin_v, dtype=float)
    slope = np.broadcast_to(np.asarray(slope_v_per_s, dtype=float), vin.shape)
    p_side, n_side = sides
    step_p = steps_v(array, p_side, params, P_CONTROL)
    step_n = steps_v(array, n_side, params, N_CONTROL)
    bits = array.bits
    for k in range(bits - 1):
        for line in ("hi", "lo"):
            if (line, k) not in step_p or (line, k) not in step_n:
                raise ModelError(f"no group moves on {line}[{k}]")
    v_p = held_v(vin / 2, slope / 2, params)
    v_n = held_v(-vin / 2, -slope / 2, params)
    if rng is not None and params.ktc:
        v_p = v_p + rng.normal(0.0, ktc_rms_v(p_side.c_side_f + params.cp_f, params.temp_c), vin.shape)
        v_n = v_n + rng.normal(0.0, ktc_rms_v(n_side.c_side_f + params.cp_f, params.temp_c), vin.shape)
    code = np.zeros(vin.shape, dtype=int)
    for k in range(bits - 1, -1, -1):
        diff = v_p - v_n + params.vos_v
        if rng is not None and params.noise_cmp_v > 0:
            diff = diff + rng.normal(0.0, params.noise_cmp_v, vin.shape)
        bit = diff > 0
        code += bit.astype(int) << k
        if k > 0:
            v_p = v_p + np.where(bit, step_p[("hi", k - 1)], step_p[("lo", k - 1)])
            v_n = v_n + np.where(bit, step_n[("hi", k - 1)], step_n[("lo", k - 1)])
    return code


# ---------------------------------------------------------------------------
# Code centres (the whole-ADC bench's inputs)

def transition_v(code, near_v, array, sides, params, window_v=0.02, steps=60):
    """The noiseless transition into `code` (the lowest input that reads
    `code` or more), found by bisection within +-window_v of near_v."""
    lo, hi = near_v - window_v, near_v + window_v
    if not (convert([lo], 0.0, array, sides, params)[0] < code <= convert([hi], 0.0, array, sides, params)[0]):
        raise ModelError(f"transition into code {code} is not within {window_v} V of {near_v} V")
    for _ in range(steps):
        mid = (lo + hi) / 2
        if convert([mid], 0.0, array, sides, params)[0] >= code:
            hi = mid
        else:
            lo = mid
    return (lo + hi) / 2


def code_centre(near_v, array, sides, params):
    """(code, centre, lower, upper) of the code that the noiseless model gives
    near_v: its transitions in and out, and the input half way between them."""
    if not math.isfinite(near_v):
        raise ModelError(f"input {near_v!r} is not a finite number")
    code = int(convert([near_v], 0.0, array, sides, params)[0])
    if not 0 < code < 2 ** array.bits - 1:
        raise ModelError(f"{near_v} V reads code {code}: an end code has no centre")
    lower = transition_v(code, near_v, array, sides, params)
    upper = transition_v(code + 1, near_v, array, sides, params)
    return code, (lower + upper) / 2, lower, upper


def transition_margin_lsb(vin_v, lower_v, upper_v):
    """Distance of vin_v from the nearer of its code's transitions, in that
    code's width (0.5 at the centre, 0 on a transition)."""
    width = upper_v - lower_v
    if not (math.isfinite(vin_v) and width > 0 and lower_v <= vin_v <= upper_v):
        raise ModelError(f"{vin_v} V is not inside its code [{lower_v}, {upper_v}] V")
    return min(vin_v - lower_v, upper_v - vin_v) / width


# ---------------------------------------------------------------------------
# Stimuli

def coherent_sine(samples, cycles, amp_v, f_sample_hz):
    """(vin, d vin/dt) of a sine of `cycles` periods in `samples` samples."""
    n = np.arange(samples)
    w = 2 * math.pi * cycles / samples
    f_in = cycles / samples * f_sample_hz
    return amp_v * np.sin(w * n + 0.1), amp_v * 2 * math.pi * f_in * np.cos(w * n + 0.1)


def ramp(fs_v, hits_per_code, bits=BITS, over_lsb=4):
    """A slow ramp over the full scale and over_lsb past each end, hits_per_code
    samples a nominal LSB (slope taken as 0)."""
    lsb = 2 * fs_v / 2 ** bits
    count = hits_per_code * (2 ** bits + 2 * over_lsb)
    vin = -fs_v - over_lsb * lsb + (np.arange(count) + 0.5) * lsb / hits_per_code
    return vin, np.zeros(count)


def largest_prime_below(n):
    for m in range(n - 1, 1, -1):
        if all(m % d for d in range(2, int(m ** 0.5) + 1)):
            return m
    raise ModelError(f"no prime below {n}")
