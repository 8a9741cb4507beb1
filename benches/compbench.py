"""Shared parts of the lagaz_comp benches: the comparator as signoff gives it
($SIGNOFF_NETLIST, $SIGNOFF_HEADER, in $SIGNOFF_DIR), one ngspice process a
run. Around it, as in the ADC:
- VDD through 0.5 ohm; VREF from the bench through 1 ohm and 1 nH;
- clk (16 MHz, 0.2 ns edges, 50 ohm) and the digital inputs az, en, t[6:0]
  through kit buffers sg13g2_buf_1; outp and outn each load a buffer;
- each input on a top plate of 2.2 pF (one cap_cmim a side), driven from the
  bench's differential source through 1 kohm while `conn` is 1 (in the ADC
  the bootstrapped switch, then the DAC); floating otherwise.
A bench-side sequencer (compbench_seq.v, Icarus through d_cosim) plays the
controller: it sets az, en, t and the input x strobe by strobe and prints
each decision, so that a whole search is one transient.

Offset convention of every bench: Vos is the offset that the comparator adds
to its input, Vos = -(v(inp) - v(inn) at which the decision flips); Vos > 0
means it says 1 at zero input.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from compmeasure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SEQ_SOURCE = ROOT / "benches" / "compbench_seq.v"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PERIOD = 62.5e-9          # 16 MHz
T_EDGE0 = 50e-9           # first rising edge of clk
C_TOP = 38.0              # cap_cmim side (um): 1.5 fF/um2 * 38^2 + 40 aF/um * 152 = 2.17 pF
X_BITS = 20               # sequencer's input word, two's complement, 1 uV a step


class BenchError(RuntimeError):
    """A simulation or a measure that a figure rests on failed."""


def environment(bench):
    keys = ("dir", "header", "netlist", "vdd", "vref", "vcm", "corner", "temp")
    try:
        env = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in keys}
    except KeyError as missing:
        sys.exit(f"{bench}: {missing} is not set: run it through signoff "
                 f"(signoff sim signoff/lagaz.toml {bench} --corner tt)")
    env["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return env


def compile_sequencer(run_dir):
    """Icarus build of the sequencer into the run folder; returns the .vvp path."""
    out = Path(run_dir) / "compbench_seq.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(SEQ_SOURCE)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not out.exists():
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return out


def first_stage_devices(netlist, drain, source):
    """Instance names (lower case) of the MOS of lagaz_comp in `netlist` whose
    channel joins `drain` and `source` (either order): XM1 for fn, tail on the
    schematic, that device's renamed units on the extracted core. Found by
    nets, not names or gates, so that a copy with its gates rewired serves too."""
    inside, found = False, []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "lagaz_comp"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xXmM" and len(words) > 5 and "mos" in line.lower() \
                and {words[1], words[3]} == {drain, source}:
            found.append(words[0].lower())
    if not found:
        raise BenchError(f"no MOS of lagaz_comp between {drain} and {source} in {netlist}")
    return found


def device_sum(netlist, drain, source, param):
    """An ngspice expression: the sum of |param| over first_stage_devices."""
    return " + ".join(f"abs(@n.xdut.{name}.nsg13_lv_nmos[{param}])"
                      for name in first_stage_devices(netlist, drain, source))


def netlist_with_offset(netlist, extra_mv, run_dir):
    """A copy of the cell netlist with an ideal source of extra_mv in series
    with the gate of every unit of the main device on inp (channel fn-tail):
    an extra input offset of known sign (trim_search's test hook, adc.py's
    --vos-mv)."""
    names = set(first_stage_devices(netlist, "fn", "tail"))
    lines = Path(netlist).read_text().splitlines()
    inside = False
    for i, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "lagaz_comp"
        elif inside and words and words[0].lower() in names:
            if words[2] != "inp":
                raise BenchError(f"offset hook: the main device {words[0]} on fn has its gate on {words[2]}")
            words[2] = "inp_os"
            lines[i] = " ".join(words)
    text = "\n".join(lines) + "\n"
    text = text.replace(".ends lagaz_comp", f"Vos_extra inp_os inp DC {extra_mv * 1e-3:.6g}\n.ends lagaz_comp", 1)
    if "Vos_extra" not in text:
        raise BenchError("offset hook: no '.ends lagaz_comp' line")
    out = Path(run_dir) / "cells_offset.spice"
    out.write_text(text)
    return out


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def deck(env, stop, netlist=None, vref_ramp=None, control_extra="", save_extra="", title="lagaz_comp bench",
         options="", max_step=2e-9, code=64):
    """The bench deck around lagaz_comp with the sequencer. vref_ramp: rise
    time of VREF from 0 V (power-up), or None; options: a `.options` line
    added to the configuration's; max_step: the largest step (2 ns unless a
    bench measured its own, doc/notes/comp_timestep_edge.md); code: the
    operating point's trim code (write_plan gives the sequencer the same)."""
    vdd, vref, vcm = float(env["vdd"]), float(env["vref"]), float(env["vcm"])
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    netlist = netlist or env["netlist"]
    vref_src = pwl([(0, 0), (vref_ramp, vref)]) if vref_ramp else f"DC {vref}"
    xbits = " ".join(f"xq{k}" for k in range(X_BITS - 1, -1, -1))
    xana = " ".join(f"xa{k}" for k in range(X_BITS))
    xdig = " ".join(f"xd{k}" for k in range(X_BITS))
    terms = " + ".join(f"v(xa{k})*{2 ** k}" for k in range(X_BITS - 1))
    xsum = f"1e-6*({terms} - v(xa{X_BITS - 1})*{2 ** (X_BITS - 1)})"
    tbits = " ".join(f"tq{k}" for k in range(6, -1, -1))
    tdig = " ".join(f"td{k}" for k in range(6, -1, -1))
    # Hold gates: the sequencer's outputs are unknown while the operating point
    # is solved (the solver failed with them live); for the first ns every bit
    # is forced to its start value (az=1, the code, the rest 0).
    hold = []
    for q, d, start in ([(f"xq{k}", f"xd{k}", 0) for k in range(X_BITS)]
                        + [(f"tq{k}", f"td{k}", (code >> k) & 1) for k in range(7)]
                        + [("conn_q", "conn_d", 0), ("en_q", "en_d", 0), ("az_q", "az_d", 1)]):
        gate, ctl = ("hor", "hold1") if start else ("hand", "hold0")
        hold.append(f"Ah_{d} [{q} {ctl}] {d} {gate}")
    hold = "\n".join(hold)
    return f"""* {title} at {env['corner']}
.include "{env['header']}"
.include "{netlist}"
.include "{stdcells}"
{f".options {options}" if options else ""}

* Supplies: VDD through 0.5 ohm (no inductance: the core has no decoupling
* of its own, and 1 nH rang at every clock edge and tripled the time points),
* VREF through 1 ohm and 1 nH.
Vsup vdd_s 0 DC {vdd}
Rsup vdd_s vdd 0.5
Vref_s vref_s 0 {vref_src}
Rref vref_s vref_l 1
Lref vref_l vref 1n

* Bench clock as a digital source (clock.txt: 16 MHz, first rising edge at
* {T_EDGE0 * 1e9:g} ns): the sequencer runs on it directly, the comparator gets it
* through a bridge with 0.2 ns edges (an analog clock read back through a
* bridge would cut the time step at every threshold crossing).
Aclk [clk_d] clksrc
.model clksrc d_source input_file="clock.txt"
* Sequencer (the controller's part): {{cmp, clk}} in, {{x, t, conn, en, az}} out.
Aadc [cmp_b] [cmp_d] adcb
.model adcb adc_bridge in_low={0.4 * vdd:.4g} in_high={0.6 * vdd:.4g} rise_delay=1e-12 fall_delay=1e-12
Aseq [cmp_d clk_d] [{xbits} {tbits} conn_q en_q az_q] seq
.model seq d_cosim simulation="ivlng" sim_args=["compbench_seq.vvp"]
Ahold [hold1 hold0] holdsrc
.model holdsrc d_source input_file="hold.txt"
{hold}
.model hand d_and rise_delay=1e-12 fall_delay=1e-12
.model hor d_or rise_delay=1e-12 fall_delay=1e-12
* The comparator's clock is held high while en = 0 (clk_g = clk OR NOT en):
* its strobe, NOR(clk, NOT en), is then low as with the clock running, and
* the clock edges of the cycles without a strobe (half of every calibration
* and frame) cost no time points (doc/notes/comp_cpu_time.md). en changes
* just after a rising edge, while clk is high, so no strobe is cut short.
Aclkg [clk_d ~en_d] clk_g hor
Adac [{tdig} en_d az_d clk_g] [t6_s t5_s t4_s t3_s t2_s t1_s t0_s en_s az_s clk_s] dacv
.model dacv dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
Adacx [{xdig} conn_d] [{xana} conn_a] dacx
.model dacx dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
* Clock: 16 MHz, 0.2 ns edges, 50 ohm, then a kit buffer; the other digital
* inputs of the comparator through kit buffers too (its drivers in the ADC).
Rclk clk_s clk_r 50
Xbclk clk clk_r vdd 0 sg13g2_buf_1
Xben en en_s vdd 0 sg13g2_buf_1
Xbaz az az_s vdd 0 sg13g2_buf_1
{chr(10).join(f'Xbt{k} t{k} t{k}_s vdd 0 sg13g2_buf_1' for k in range(6, -1, -1))}

* Input: the differential x around vcm through 1 kohm (the switch's on
* resistance) onto a 2.2 pF top plate a side, while conn = 1.
Bx xin 0 V = {xsum}
Bp inp_s 0 V = {vcm} + v(xin)/2
Bn inn_s 0 V = {vcm} - v(xin)/2
Sp inp_s inp conn_a 0 swsrc
Sn inn_s inn conn_a 0 swsrc
.model swsrc sw vt=0.5 vh=0.05 ron=1k roff=1e12
Xcp inp 0 cap_cmim w={C_TOP}u l={C_TOP}u
Xcn inn 0 cap_cmim w={C_TOP}u l={C_TOP}u

* The SR latch starts in a state (else the operating point sits on its
* metastable point, the solver falls back to a transient start and the
* sequencer's events never begin).
.nodeset v(outp)=0 v(outn)={vdd}
Xdut inp inn clk en az t6 t5 t4 t3 t2 t1 t0 outp outn vref vdd 0 lagaz_comp
* Loads: a kit buffer on each output; cmp for the sequencer from outp's.
Xlp cmp_b outp vdd 0 sg13g2_buf_1
Xln outn_b outn vdd 0 sg13g2_buf_1

.control
save v(outp) v(outn) v(xdut.vcm) v(xdut.trim_p) v(xdut.trim_n) v(inp) v(inn) i(vsup) i(vref_s) {save_extra}
tran 0.5n {stop:.6e} 0 {max_step:.6e}
rusage all
{control_extra}
echo "BENCH_DONE"
.endc
.end
"""


def run_ngspice(deck_text, run_dir, name):
    """Writes NAME.sp in run_dir, runs ngspice there, returns its output.
    Raises BenchError when ngspice fails, falls back to a transient operating
    point (it leaves the latch metastable) or stops before the deck's end."""
    run_dir = Path(run_dir)
    path = run_dir / f"{name}.sp"
    path.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(text)
    bad = [line for line in text.splitlines()
           if re.search(r"timestep too small|simulation\(s\) aborted|run simulation\(s\) aborted|"
                        r"^error|fatal|SEQ ERROR|can not be reused|transient op", line, re.I)]
    if result.returncode != 0 or bad or "BENCH_DONE" not in text:
        detail = "; ".join(bad[:3]) or f"exit {result.returncode}"
        raise BenchError(f"ngspice run {name} failed: {detail} (see {path.with_suffix('.log')})")
    return text


def parse_sequencer(text):
    """The sequencer's lines: decisions {id: [(x_uV, cmp), ...]}, calibration
    codes [..], and whether it reached END."""
    decisions, codes, ended = {}, [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "SEQ":
            continue
        if words[1] == "DEC":
            if len(words) != 6:
                raise BenchError(f"garbled sequencer line: {line!r}")
            ident, x, cmp = int(words[2]), int(words[4]), int(words[5])
            if cmp not in (0, 1):
                raise BenchError(f"decision not 0 or 1: {line!r}")
            decisions.setdefault(ident, []).append((x, cmp))
        elif words[1] == "CAL":
            codes.append(int(words[2]))
        elif words[1] == "END":
            ended = True
    return decisions, codes, ended


STATS = {"timepoints": "Transient timepoints", "accepted": "Accepted timepoints",
         "rejected": "Rejected timepoints", "iterations": "Transient iterations",
         "analysis_s": "Total analysis time (seconds)", "load_s": "Transient load time",
         "factor_s": "Transient factor time"}


def statistics(text):
    """ngspice's own statistics of the last transient of a run (`rusage all`
    after it): {key of STATS: value}. Raises BenchError when one is missing."""
    stats = {}
    for key, label in STATS.items():
        values = re.findall(rf"^{re.escape(label)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not values:
            raise BenchError(f"ngspice printed no '{label}'")
        stats[key] = float(values[-1])
    return stats


def figure(text, name):
    """Value of the last 'name = number' line of an ngspice output."""
    value = None
    for line in text.splitlines():
        match = re.match(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", line)
        if match:
            value = float(match.group(1))
    if value is None:
        raise BenchError(f"measure {name} missing")
    return value


def write_plan(run_dir, lines, code=64):
    """The sequencer's program (plan.txt), its start code (start.txt, as
    deck(code=...)) and the clock (clock.txt, a cycle past the last edge)."""
    Path(run_dir, "plan.txt").write_text("\n".join(lines) + "\nE\n")
    Path(run_dir, "start.txt").write_text(f"{code}\n")
    edges = plan_edges(lines) + 1
    rows = ["0.0 0s"]
    for k in range(edges):
        rows.append(f"{T_EDGE0 + k * PERIOD:.6e} 1s")
        rows.append(f"{T_EDGE0 + (k + 0.5) * PERIOD:.6e} 0s")
    Path(run_dir, "clock.txt").write_text("\n".join(rows) + "\n")
    Path(run_dir, "hold.txt").write_text("0.0 1s 0s\n1.0e-09 0s 1s\n")


def plan_edges(lines):
    """Rising clock edges that the sequencer's plan uses, its first included."""
    edges = 1
    for line in lines:
        words = line.split()
        if not words:
            continue
        op, args = words[0], [int(w) for w in words[1:]]
        if op == "W":
            edges += args[0]
        elif op == "K":
            edges += args[0] + 56
        elif op == "J":
            edges += 1 + 6 * 8
        elif op in ("S", "R"):
            edges += args[3] * args[4]
        elif op in ("Q", "F"):
            edges += 7 * (args[6] - 1) + 16 - (op == "F")
        elif op not in ("A", "C", "T", "E"):
            raise BenchError(f"unknown plan command {line!r}")
    return edges


def stop_time(lines):
    """Half a cycle after the plan's last edge (vvp stopped inside a task aborts)."""
    return T_EDGE0 + (plan_edges(lines) - 0.5) * PERIOD


def main_guard(bench, body):
    """Runs body(); a failed simulation or measure exits non-zero, before any figure."""
    try:
        body()
    except (BenchError, MeasureError) as err:
        print(f"{bench}: {err}", file=sys.stderr)
        sys.exit(1)


def _static_inputs(vdd, code):
    """DC levels for t[6:0] through kit buffers (code fixed)."""
    lines = []
    for k in range(6, -1, -1):
        level = vdd if (code >> k) & 1 else 0.0
        lines.append(f"Vt{k}_s t{k}_s 0 DC {level}")
        lines.append(f"Xbt{k} t{k} t{k}_s vdd 0 sg13g2_buf_1")
    return "\n".join(lines)


def noise_deck(env, code=64, v_drain_drop=0.3):
    """Operating point and .noise of the first stage in evaluation: strobe on
    (clk=0, en=1), the drains fn/fp held at VDD - v_drain_drop through 1 H
    (a DC short, open at the frequencies of interest: the pair's current and
    noise both flow into the same drain impedance, so the input-referred
    density is that of the first stage), code fixed, inputs at vcm.
    Prints the gm/Id of the main and nulling devices, and writes the
    input-referred density (noise_in.txt) and the density at the vcm tap
    (noise_vcm.txt, to check that the rppd string is not silent). The main
    and nulling devices are summed over their units (first_stage_devices)."""
    vdd, vref, vcm = float(env["vdd"]), float(env["vref"]), float(env["vcm"])
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    return f"""* lagaz_comp first stage in evaluation: gm/Id and noise at {env['corner']}
.include "{env['header']}"
.include "{env['netlist']}"
.include "{stdcells}"
Vsup vdd 0 DC {vdd}
Vref_s vref 0 DC {vref}
Vp inp 0 DC {vcm} AC 1
Vn inn 0 DC {vcm}
Vclk_s clk_s 0 DC 0
Xbclk clk clk_s vdd 0 sg13g2_buf_1
Ven_s en_s 0 DC {vdd}
Xben en en_s vdd 0 sg13g2_buf_1
Vaz_s az_s 0 DC 0
Xbaz az az_s vdd 0 sg13g2_buf_1
{_static_inputs(vdd, code)}
Vfn fn_b 0 DC {vdd - v_drain_drop}
Lfn fn_b xdut.fn 1
Vfp fp_b 0 DC {vdd - v_drain_drop}
Lfp fp_b xdut.fp 1
.nodeset v(outp)=0 v(outn)={vdd}
Xdut inp inn clk en az t6 t5 t4 t3 t2 t1 t0 outp outn vref vdd 0 lagaz_comp
.control
op
let gm_main = {device_sum(env['netlist'], 'fn', 'tail', 'gm')}
let id_main = {device_sum(env['netlist'], 'fn', 'tail', 'ids')}
let gm_null = {device_sum(env['netlist'], 'fp', 'tailn', 'gm')}
let id_null = {device_sum(env['netlist'], 'fp', 'tailn', 'ids')}
let gmid_main = gm_main / id_main
let gmid_null = gm_null / id_null
let gm_ratio = gm_null / gm_main
let i_string = -i(vref_s)
print gmid_main gmid_null gm_ratio id_main i_string
print v(xdut.trim_p) v(xdut.trim_n) v(xdut.vcm)
* each noise analysis makes a spectrum plot (noise1, noise3) and a total plot
noise v(xdut.fn, xdut.fp) vp dec 10 1k 100G
set wr_singlescale
setplot noise1
wrdata noise_in.txt inoise_spectrum
noise v(xdut.vcm) vp dec 10 1k 100G
setplot noise3
wrdata noise_vcm.txt onoise_spectrum
echo "BENCH_DONE"
.endc
.end
"""


def _held_clock(env, vref_source):
    """Includes, supply, VREF (source `vref_source` through 1 ohm and 1 nH)
    and the clock held high, en = 0 and az = 1, each through a kit buffer:
    the comparator resting as in the calibration's trial cycles."""
    vdd = float(env["vdd"])
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    return f""".include "{env['header']}"
.include "{env['netlist']}"
.include "{stdcells}"
Vsup vdd 0 DC {vdd}
Vref_s vref_s 0 {vref_source}
Rref vref_s vref_l 1
Lref vref_l vref 1n
Vclk_s clk_s 0 DC {vdd}
Xbclk clk clk_s vdd 0 sg13g2_buf_1
Ven_s en_s 0 DC 0
Xben en en_s vdd 0 sg13g2_buf_1
Vaz_s az_s 0 DC {vdd}
Xbaz az az_s vdd 0 sg13g2_buf_1"""


def powerup_deck(env, stop=4e-6, ramp=100e-9, code=64):
    """Power-up with the clock stopped: VREF from 0 V (ramp, through 1 ohm and
    1 nH), az=1, code fixed, both inputs on their 2.2 pF top plates and
    nothing else, everything at 0 V to start (VREF, vcm, top plates). Writes
    vcm, trim_p and trim_n (powerup.txt)."""
    vdd, vref = float(env["vdd"]), float(env["vref"])
    return f"""* lagaz_comp power-up: vcm and trim settling at {env['corner']}
{_held_clock(env, f'PWL(0 0 {ramp:.6e} {vref})')}
{_static_inputs(vdd, code)}
Xcp inp 0 cap_cmim w={C_TOP}u l={C_TOP}u
Xcn inn 0 cap_cmim w={C_TOP}u l={C_TOP}u
.nodeset v(outp)=0 v(outn)={vdd}
Xdut inp inn clk en az t6 t5 t4 t3 t2 t1 t0 outp outn vref vdd 0 lagaz_comp
.control
save v(xdut.vcm) v(xdut.trim_p) v(xdut.trim_n) v(inp) v(inn)
tran 1n {stop:.6e} 0 10n
rusage all
set wr_singlescale
wrdata powerup.txt v(xdut.vcm) v(xdut.trim_p) v(xdut.trim_n) v(inp) v(inn)
echo "BENCH_DONE"
.endc
.end
"""


SETTLE_CODES = [64, 32, 64, 96, 64, 63, 64, 65]
SETTLE_SEGMENT = 2e-6


def settle_deck(env, codes=SETTLE_CODES, segment=SETTLE_SEGMENT, t0=100e-9):
    """Code steps with the clock held (en=0, no strobe) and az=1, as in the
    calibration's trial cycles: the code starts at codes[0] (operating point)
    and takes each later value at t0 + (i-1)*segment, every bit through a kit
    buffer with 0.2 ns edges at its input. Both inputs on their 2.2 pF top
    plates, on vcm through the az switches. Writes the code pins t6..t0 and
    trim_p, trim_n (settle.txt)."""
    vdd, vref = float(env["vdd"]), float(env["vref"])
    sources = []
    for k in range(6, -1, -1):
        points = [(0.0, vdd * ((codes[0] >> k) & 1))]
        for i in range(1, len(codes)):
            before, after = vdd * ((codes[i - 1] >> k) & 1), vdd * ((codes[i] >> k) & 1)
            if before != after:
                start = t0 + (i - 1) * segment
                points += [(start, before), (start + 0.2e-9, after)]
        sources.append(f"Vt{k}_s t{k}_s 0 {pwl(points)}")
        sources.append(f"Xbt{k} t{k} t{k}_s vdd 0 sg13g2_buf_1")
    stop = t0 + (len(codes) - 1) * segment
    pins = " ".join(f"v(t{k})" for k in range(6, -1, -1))
    return f"""* lagaz_comp trim-node settling after code steps at {env['corner']}
{_held_clock(env, f'DC {vref}')}
{chr(10).join(sources)}
Xcp inp 0 cap_cmim w={C_TOP}u l={C_TOP}u
Xcn inn 0 cap_cmim w={C_TOP}u l={C_TOP}u
.nodeset v(outp)=0 v(outn)={vdd}
Xdut inp inn clk en az t6 t5 t4 t3 t2 t1 t0 outp outn vref vdd 0 lagaz_comp
.control
save {pins} v(xdut.trim_p) v(xdut.trim_n)
tran 0.5n {stop:.6e} 0 5n
rusage all
set wr_singlescale
wrdata settle.txt {pins} v(xdut.trim_p) v(xdut.trim_n)
echo "BENCH_DONE"
.endc
.end
"""


def read_columns(path, ncol):
    """A wrdata file (single scale) as an array of ncol columns; raises
    BenchError when it is missing, empty or of another width."""
    import numpy as np
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise BenchError(f"{path.name} unreadable: {err}")
    if data.shape[0] < 2 or data.shape[1] != ncol:
        raise BenchError(f"{path.name}: {data.shape} instead of (n, {ncol})")
    return data


def run_plan(env, run_dir, name, plan, netlist=None, control_pre="", control_extra="", save_extra="",
             code=64, options="", max_step=2e-9):
    """One transient with the sequencer running `plan` from the operating
    point at `code` (az=1, input off): (ngspice output, decisions, calibration
    codes). Raises when the sequencer did not reach the end of its plan."""
    compile_sequencer(run_dir)
    write_plan(run_dir, plan, code)
    text = deck(env, stop_time(plan), netlist=netlist, control_extra=control_extra,
                save_extra=save_extra, title=name, options=options, max_step=max_step, code=code)
    if control_pre:
        text = text.replace(".control\n", ".control\n" + control_pre + "\n", 1)
    out = run_ngspice(text, run_dir, name)
    decisions, codes, ended = parse_sequencer(out)
    if not ended:
        raise BenchError(f"{name}: the sequencer did not reach the end of its plan")
    return out, decisions, codes


def mismatch_tags(text):
    """The threshold shifts printed by mismatch_print (two runs, one sample?)."""
    tags = {}
    for line in text.splitlines():
        m = re.match(r"^\s*(@n\.xdut\.\w+\.nsg13_lv_nmos\[delvto\])\s*=\s*([-+0-9.eE]+)", line)
        if m:
            tags[m.group(1)] = float(m.group(2))
    if not tags:
        raise BenchError("no mismatch tags printed")
    return tags


def mismatch_print(netlist):
    """An ngspice line that prints the drawn threshold shift of each first-stage
    device (every unit on the extracted core), for mismatch_tags."""
    names = [name for drain, source in (("fn", "tail"), ("fp", "tail"), ("fp", "tailn"), ("fn", "tailn"))
             for name in first_stage_devices(netlist, drain, source)]
    return "print " + " ".join(f"@n.xdut.{name}.nsg13_lv_nmos[delvto]" for name in names)
