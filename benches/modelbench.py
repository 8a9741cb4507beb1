"""Block runs that give the Lagaz model its parameters at one corner (benches
model and adc). Each is a short ngspice run of the leaves as signoff gives
them ($SIGNOFF_NETLIST) under the corner's models ($SIGNOFF_HEADER), in
$SIGNOFF_DIR; nothing is read from another bench or kept between runs.

1. Top-plate parasitic and the strobe's kick (model_cp): both arrays as in
   lagaz_adc (P: dn = hi, up = lo; N: dn = lo, up = hi), each top plate
   loaded by its lagaz_boot and one input of lagaz_comp, the comparator
   strobing as in a conversion: two frames of lagaz_sar at 16 MHz (az in
   cycle 0, smp in cycles 1-5, en in cycles 6-7, each line through the kit
   buffer that lagaz_adc gives it, the clock through a sg13g2_buf_4), trim
   code 64, the input +0.44 V in frame 0 and -0.44 V in frame 1 (about the
   MSB step, so that the residue at the b8 strobe is a few mV), and on the
   edge of cycle 7 hi[8] (frame 0, b9 = 1) or lo[8] (frame 1, b9 = 0). The
   tops are read 0.1 ns before the b9 and the b8 strobes begin; the
   differential step between the two, dV = -+VREF C_moved / (C_side + Cp),
   gives
       Cp / C_side = VREF (n_P + n_N) / (units |dV|) - 1
   with the unit counts read from the lagaz_cdac netlist (the mean of the
   two frames). They are read again CP_KICK_S into each strobe, where the
   differential is s r + k u (r before the strobe, u the input): the
   comparator decides on r + (k/s) u, so k/s adds to the sampling switch's
   gain a1 (cp_solve; doc/notes/model_gain.md).
2. Comparator (model_comp_noise, model_comp_tint): lagaz_comp's first stage in
   evaluation (compbench.noise_deck: operating point and .noise at code 64):
   gm_ratio r and tap spacing delta, so the trim step 2 delta r; the
   input-referred density weighted by the first stage's integration,
   |sinc(pi f t_int)|^2, and integrated (compmeasure.integrated_noise, as
   trim_range does), with t_int from two strobes of the comparator bench
   (strobe rising to the common mode of fn/fp at VDD/2). ngspice has no
   periodic noise analysis: the comparator noise is an estimate.
3. Sampling switch (model_boot): one lagaz_boot on one lagaz_cdac (the bottom
   plates at their start levels, pins held low) and lagaz_comp's az switch
   (its devices copied from its netlist) with the conversion's smp and az
   (smp high in cycles 1-5 of 16 at 16 MHz, through a kit sg13g2_buf_2; az
   in cycle 0, the top plate to vcm), the input
   a 468.75 kHz sine (15 cycles in 32 samples at 1 MS/s) of 0.44 V about vcm
   through 100 ohm. The held top plate 30 ns after smp's fall (the b9 strobe
   comes 31 ns after it) is read for 32 samples and fitted by least squares,
   with u the source's value less vcm at smp's fall (50 % at the buffer's
   input):
       v_top - vcm = a0 + a1 u + a2 u^2 + a3 u^3 + tau du/dt
   The fit's residual is printed; so is the third harmonic that a3 gives for
   a differential sine of the run's amplitude (each side u = A/2 sin):
       HD3 = a3 (A/2)^2 / (4 a1).
"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import compbench as cb  # noqa: E402
import compmeasure as cm  # noqa: E402
import lagaz_model as lm  # noqa: E402

PERIOD = 62.5e-9               # 16 MHz clock
FRAME = 16 * PERIOD            # 1 MS/s
BOOT_SAMPLES = 32
BOOT_CYCLES = 15               # coherent: 32 distinct phases
BOOT_AMP_V = 0.44              # single-ended, about -0.09 dB of a side's full swing
T_SMP_FALL = 6 * PERIOD        # in each frame (the controller's cycle 6)
T_HOLD_READ = 30e-9            # after it: the b9 strobe's edge is 31 ns after
TINT_PLAN = ["A 0", "C 1", "W 2", "S 1 0 1000 2 1"]
CP_VIN_V = 0.44                # differential input of the Cp run: about the MSB step, so that the
                               # residue at the b8 strobe is a few mV and the kick reads plain
CP_KICK_S = 1e-9               # into the strobe: about the first stage's integration time at tt
CP_STROBE_B9 = 6.5 * PERIOD    # the clock's fall in cycle 6: the b9 strobe begins
CP_STROBE_B8 = 7.5 * PERIOD    # and in cycle 7, 31 ns after hi[8] moved


def netlist_text(env):
    return Path(env["netlist"]).read_text()


def _cdac_pins(prefix):
    """lagaz_cdac's dn[8:0] up[8:0] as the nets `prefix`dn8 .. `prefix`up0."""
    return " ".join([f"{prefix}dn{k}" for k in range(8, -1, -1)] + [f"{prefix}up{k}" for k in range(8, -1, -1)])


def cp_reads():
    """Read times of the Cp run: for frame f (0: +CP_VIN_V, 1: -CP_VIN_V) and
    strobe b (9, 8): (name, time) before the strobe begins and CP_KICK_S into it."""
    out = []
    for f in range(2):
        for b, t in ((9, CP_STROBE_B9), (8, CP_STROBE_B8)):
            t0 = f * FRAME + t
            out += [(f"r{f}_{b}", t0 - 0.1e-9), (f"v{f}_{b}", t0 + CP_KICK_S)]
    return out


def cp_deck(env):
    vdd, vref, vcm = float(env["vdd"]), float(env["vref"]), float(env["vcm"])
    # hi[k] drives P's dn[k] and N's up[k]; lo[k] P's up[k] and N's dn[k] (lagaz_adc).
    p_pins = " ".join([f"hi{k}" for k in range(8, -1, -1)] + [f"lo{k}" for k in range(8, -1, -1)])
    n_pins = " ".join([f"lo{k}" for k in range(8, -1, -1)] + [f"hi{k}" for k in range(8, -1, -1)])
    idle = "\n".join([f"Vhi{k} hi{k} 0 DC 0" for k in range(8)] + [f"Vlo{k} lo{k} 0 DC 0" for k in range(8)])

    def line(spans):
        """A controller output, high over each (rise, fall) of clock edges (fall None:
        to the end), 50 ps after the edge, 0.1 ns ramps."""
        points = [(0.0, 0.0)]
        for t_rise, t_fall in spans:
            points += [(t_rise + 50e-12, 0.0), (t_rise + 150e-12, vdd)]
            if t_fall is not None:
                points += [(t_fall + 50e-12, vdd), (t_fall + 150e-12, 0.0)]
        return cb.pwl(points)

    az = cb.pwl([(0.0, vdd), (PERIOD + 50e-12, vdd), (PERIOD + 150e-12, 0.0),
                 (FRAME + 50e-12, 0.0), (FRAME + 150e-12, vdd),
                 (FRAME + PERIOD + 50e-12, vdd), (FRAME + PERIOD + 150e-12, 0.0)])
    # the input changes in cycle 10 of frame 0, long after its hold (as in bench adc)
    t_in = 10 * PERIOD
    half = CP_VIN_V / 2
    vinp = cb.pwl([(0.0, vcm + half), (t_in, vcm + half), (t_in + 2e-9, vcm - half)])
    vinn = cb.pwl([(0.0, vcm - half), (t_in, vcm - half), (t_in + 2e-9, vcm + half)])
    reads = cp_reads()
    meas = "\n".join(f"meas tran {name}p find v(topp) at={t:.6e}\nmeas tran {name}n find v(topn) at={t:.6e}"
                     for name, t in reads)
    diffs = "\n".join(f"let {name} = {name}p - {name}n" for name, _ in reads)
    stop = FRAME + CP_STROBE_B8 + CP_KICK_S + 1e-9
    return f"""* model_cp: top-plate parasitic of the arrays loaded as in lagaz_adc, and the input's
* share of the comparator's kick, the comparator strobing as in a conversion, at {env['corner']}
.include "{env['header']}"
.include "{env['netlist']}"
Vsup vdd 0 DC {vdd}
* VREF through 1 ohm and 1 nH, 20 pF on chip behind its damping resistor (as in lagaz_adc)
Vref_s vref_s 0 DC {vref}
Rref vref_s vref_l 1
Lref vref_l vref 1n
XRdref vref vref_dc 0 rsil w=8e-6 l=4e-6 m=1 b=0
XCdref vref_dc 0 cap_cmim w=115e-6 l=115e-6 m=1
* inputs {CP_VIN_V} V differential about vcm through 100 ohm: + in frame 0 (b9 = 1), - in frame 1 (b9 = 0)
Vinp vinp_s 0 {vinp}
Rinp vinp_s vinp 100
Vinn vinn_s 0 {vinn}
Rinn vinn_s vinn 100
* Two conversion frames of lagaz_sar at 16 MHz, each line through the kit buffer that lagaz_adc
* gives it: clk rises at 0, P, 2P ...; az in cycle 0, smp in cycles 1-5, en in cycles 6-7 (the
* strobe, NOT clk AND en, is the low half of cycles 6 and 7: b9, then b8); on the edge of
* cycle 7 hi[8] rises in frame 0 (b9 = 1) and lo[8] in frame 1 (b9 = 0), each cleared in
* cycle 0; the other lines held low; trim code 64
Vclk clk_c 0 PULSE(0 {vdd} 0 0.1n 0.1n {PERIOD / 2 - 0.1e-9:.6e} {PERIOD:.6e})
Xbclk clk clk_c vdd 0 sg13g2_buf_4
Vaz az_c 0 {az}
Xbaz az az_c vdd 0 sg13g2_buf_1
Vsmp smp_c 0 {line([(PERIOD, 6 * PERIOD), (FRAME + PERIOD, FRAME + 6 * PERIOD)])}
Xbsmp smp smp_c vdd 0 sg13g2_buf_2
Ven en_c 0 {line([(6 * PERIOD, 8 * PERIOD), (FRAME + 6 * PERIOD, FRAME + 8 * PERIOD)])}
Xben en en_c vdd 0 sg13g2_buf_1
Vhi8 hi8_c 0 {line([(7 * PERIOD, FRAME)])}
Xbhi8 hi8 hi8_c vdd 0 sg13g2_buf_2
Vlo8 lo8_c 0 {line([(FRAME + 7 * PERIOD, None)])}
Xblo8 lo8 lo8_c vdd 0 sg13g2_buf_2
Vt6 t6 0 DC {vdd}
{chr(10).join(f'Vt{k} t{k} 0 DC 0' for k in range(6))}
{idle}
Xbootp vinp topp smp vdd 0 lagaz_boot
Xbootn vinn topn smp vdd 0 lagaz_boot
Xdacp topp {p_pins} vref vdd 0 lagaz_cdac
Xdacn topn {n_pins} vref vdd 0 lagaz_cdac
.nodeset v(outp)=0 v(outn)={vdd}
Xcomp topp topn clk en az t6 t5 t4 t3 t2 t1 t0 outp outn vref vdd 0 lagaz_comp
.control
save v(topp) v(topn) v(vref)
tran 0.5n {stop:.6e} 0 2n
* the tops 0.1 ns before the b9 and the b8 strobes begin (the clock's falls), and
* {CP_KICK_S * 1e9:g} ns into each strobe, in both frames
{meas}
meas tran vref1 find v(vref) at={CP_STROBE_B8 - 0.1e-9:.6e}
{diffs}
print {' '.join(name for name, _ in reads)} vref1
echo "BENCH_DONE"
.endc
.end
"""


def cp_solve(reads, vref, moved_hi8, moved_lo8, units, vin):
    """From the differential top voltages of the Cp run, {name: V}: Cp/C_side
    (the mean of the hi[8] step of frame 0 and the lo[8] step of frame 1,
    each dV = -+VREF moved / (units (1 + Cp/C_side))), and the input's share
    of the comparator's kick: within a strobe the differential is
    s r + k u (r before the strobe, u the input), so from the two strobes of
    a frame  s = (v9 - v8) / (r9 - r8)  and  k u = v9 - s r9; k from the two
    frames' k u (+vin, -vin), so a kick that does not follow the input (the
    comparator's own) drops out. Returns (ratio, step_hi8, step_lo8, s, k)."""
    step_hi8 = reads["r0_8"] - reads["r0_9"]
    step_lo8 = reads["r1_8"] - reads["r1_9"]
    if not (step_hi8 < 0 < step_lo8):
        raise cb.BenchError(f"model_cp: steps {step_hi8:+.4g} V (hi[8]) and {step_lo8:+.4g} V (lo[8]): "
                            "hi[8] must move P down against N, lo[8] up")
    ratios = [vref * moved_hi8 / (units * -step_hi8) - 1, vref * moved_lo8 / (units * step_lo8) - 1]
    ratio = sum(ratios) / 2
    kick, scale = [], []
    for f in (0, 1):
        s = (reads[f"v{f}_9"] - reads[f"v{f}_8"]) / (reads[f"r{f}_9"] - reads[f"r{f}_8"])
        scale.append(s)
        kick.append(reads[f"v{f}_9"] - s * reads[f"r{f}_9"])
    k = (kick[0] - kick[1]) / (2 * vin)
    s = sum(scale) / 2
    if not (0 <= ratio < 0.2 and abs(ratios[0] - ratios[1]) < 0.1 * ratio + 1e-4 and 0.8 < s < 1.05 and abs(k) < 0.01):
        raise cb.BenchError(f"model_cp: Cp/C_side {ratios}, scale {scale}, kick share {k:.4g}")
    return ratio, step_hi8, step_lo8, s, k


def cp_figures(env, run_dir, array):
    """Cp of one side in farads, the hi[8] differential step (V), Cp/C_side,
    and the input's share of the kick over the strobe's scale, k/s (the
    decision takes r + (k/s) u, so the model's sampling gain is a1 + k/s)."""
    text = cb.run_ngspice(cp_deck(env), run_dir, "model_cp")
    reads = {name: cb.figure(text, name) for name, _ in cp_reads()}
    vref = cb.figure(text, "vref1")
    moved_hi8 = sum(len(g.areas_um2) for g in array.by_pin("dn", 8)) + sum(len(g.areas_um2) for g in array.by_pin("up", 8))
    moved_lo8 = moved_hi8     # lo[8] moves P's up[8] and N's dn[8]: the same two groups' sizes
    ratio, step, _, s, k = cp_solve(reads, vref, moved_hi8, moved_lo8, array.units, CP_VIN_V)
    c_side = lm.draw_side(array).c_side_f
    return ratio * c_side, step, ratio, k / s


def comparator_figures(env, run_dir):
    """(noise rms V, trim step V, t_int s, gm_ratio, delta V)."""
    ctl = "\n".join([
        "let cmfp = (v(xdut.fn) + v(xdut.fp)) / 2",
        f"meas tran t_strobe when v(xdut.strobe)={float(env['vdd']) / 2:.4f} rise=1",
        f"meas tran t_cm when cmfp={float(env['vdd']) / 2:.4f} fall=1",
        "let tint = t_cm - t_strobe",
        "print tint",
    ])
    text, _, _ = cb.run_plan(env, run_dir, "model_comp_tint", TINT_PLAN, control_extra=ctl,
                             save_extra="v(xdut.strobe) v(xdut.fn) v(xdut.fp)")
    tint = cb.figure(text, "tint")
    if not 0 < tint < 31e-9:
        raise cb.BenchError(f"integration time {tint} s out of the strobe window")
    text = cb.run_ngspice(cb.noise_deck(env), run_dir, "model_comp_noise")
    gm_ratio = cb.figure(text, "gm_ratio")
    delta = cb.figure(text, "v(xdut.trim_p)") - cb.figure(text, "v(xdut.trim_n)")
    spec = cb.read_columns(Path(run_dir, "noise_in.txt"), 2)
    noise = cm.integrated_noise(spec[:, 0], spec[:, 1], tint)
    if not (0 < gm_ratio < 2 and 0 < delta < 5e-3 and 0 < noise < 5e-3):
        raise cb.BenchError(f"comparator: gm_ratio {gm_ratio}, delta {delta} V, noise {noise} V")
    return noise, 2 * delta * gm_ratio, tint, gm_ratio, delta


def boot_times():
    """Sampling instants (smp's fall) of the fitted frames, and the read times."""
    t_s = np.array([(i + 1) * FRAME + T_SMP_FALL for i in range(BOOT_SAMPLES)])
    return t_s, t_s + T_HOLD_READ


def az_switch(env):
    """lagaz_comp's az switch on inp, as its netlist has it: every MOS of the
    subcircuit between inp and vcm, copied with inp on the node `top` and the
    subcircuit's other nets on the deck's (az, azb, vcm, vdd, 0)."""
    body, _ = lm.subckt_lines(netlist_text(env), "lagaz_comp")
    nets = {"inp": "top", "vss": "0"}
    out = []
    for words in body:
        if words[0][0] in "xXmM" and "mos" in " ".join(words).lower() and {words[1], words[3]} == {"inp", "vcm"}:
            terminals = [nets.get(w, w) for w in words[1:5]]
            if not set(terminals) <= {"top", "az", "azb", "vcm", "vdd", "0"}:
                raise cb.BenchError(f"az switch {words[0]}: nets {terminals}")
            out.append(" ".join([f"{words[0]}_az"] + terminals + words[5:]))
    if not out:
        raise cb.BenchError("lagaz_comp has no MOS between inp and vcm (its az switch)")
    return "\n".join(out)


def boot_deck(env):
    vdd, vref, vcm = float(env["vdd"]), float(env["vref"]), float(env["vcm"])
    f_in = BOOT_CYCLES / (BOOT_SAMPLES * FRAME)
    frames = BOOT_SAMPLES + 1
    points, az = [(0.0, 0.0)], [(0.0, vdd)]
    for i in range(frames):
        t0 = i * FRAME
        points += [(t0 + PERIOD - 50e-12, 0.0), (t0 + PERIOD + 50e-12, vdd),
                   (t0 + T_SMP_FALL - 50e-12, vdd), (t0 + T_SMP_FALL + 50e-12, 0.0)]
        az += [(t0 + PERIOD - 50e-12, vdd), (t0 + PERIOD + 50e-12, 0.0),
               (t0 + FRAME - 50e-12, 0.0), (t0 + FRAME + 50e-12, vdd)]
    _, t_read = boot_times()
    meas = "\n".join(f"meas tran h{i} find v(top) at={t:.6e}" for i, t in enumerate(t_read))
    prints = " ".join(f"h{i}" for i in range(BOOT_SAMPLES))
    return f"""* model_boot: held value of lagaz_boot on one lagaz_cdac, near-Nyquist sine, at {env['corner']}
.include "{env['header']}"
.include "{env['netlist']}"
Vsup vdd 0 DC {vdd}
Vref vref 0 DC {vref}
* {f_in / 1e3:.2f} kHz, {BOOT_AMP_V} V about vcm, through 100 ohm
Vin vin_s 0 SIN({vcm} {BOOT_AMP_V} {f_in:.6e} 0 0 0)
Rin vin_s vin 100
* smp as the controller drives it: high in cycles 1-5 of each frame, through a kit buffer
Vsmp smp_c 0 {cb.pwl(points)}
Xbsmp smp smp_c vdd 0 sg13g2_buf_2
Xboot vin top smp vdd 0 lagaz_boot
* lagaz_comp's az switch on the top plate (its devices as in its netlist), to vcm from a
* 0.6 V source: az high in cycle 0 of each frame, as the controller's az, with azb from
* a kit inverter; it is also the top plate's DC path at the operating point
Vcm vcm 0 DC {vcm}
Vaz az_c 0 {cb.pwl(az)}
Xbaz az az_c vdd 0 sg13g2_buf_1
Xiaz azb az vdd 0 sg13g2_inv_1
{az_switch(env)}
* the array with its pins low: bottom plates at their start levels
Vlow low 0 DC 0
Xdac top {' '.join(['low'] * 18)} vref vdd 0 lagaz_cdac
.control
save v(top) v(vin)
tran 0.2n {frames * FRAME:.6e} 0 2n
{meas}
print {prints}
echo "BENCH_DONE"
.endc
.end
"""


def boot_fit(u, du, held):
    """Least-squares fit held = a0 + a1 u + a2 u^2 + a3 u^3 + tau du; returns
    (coefficients, rms residual)."""
    u, du, held = (np.asarray(x, dtype=float) for x in (u, du, held))
    basis = np.column_stack([np.ones_like(u), u, u ** 2, u ** 3, du])
    if basis.shape[0] < 2 * basis.shape[1]:
        raise cb.BenchError(f"boot fit: {basis.shape[0]} samples for 5 terms")
    scale = np.max(np.abs(basis), axis=0)        # columns to one scale (du/dt is ~1e6 V/s)
    if not np.all(scale > 0):
        raise cb.BenchError("boot fit: a term is zero at every sample")
    coef, *_ = np.linalg.lstsq(basis / scale, held, rcond=None)
    coef = coef / scale
    residual = held - basis @ coef
    return tuple(float(c) for c in coef), float(np.sqrt(np.mean(residual ** 2)))


def boot_figures(env, run_dir):
    text = cb.run_ngspice(boot_deck(env), run_dir, "model_boot")
    vcm = float(env["vcm"])
    held = np.array([cb.figure(text, f"h{i}") for i in range(BOOT_SAMPLES)]) - vcm
    t_s, _ = boot_times()
    w = 2 * math.pi * BOOT_CYCLES / (BOOT_SAMPLES * FRAME)
    u = BOOT_AMP_V * np.sin(w * t_s)
    du = BOOT_AMP_V * w * np.cos(w * t_s)
    coef, rms = boot_fit(u, du, held)
    a1, a3 = coef[1], coef[3]
    if not 0.8 < a1 < 1.05:
        raise cb.BenchError(f"boot fit: gain {a1:.4g}")
    hd3 = abs(a3) * (BOOT_AMP_V / 2) ** 2 / (4 * a1)
    return coef, rms, 20 * math.log10(max(hd3, 1e-12))


def block_parameters(env, run_dir, vos_v=0.0, comparator=True):
    """Runs the block runs at env's corner; returns (array, Params, figures).
    The residual offset is left at vos_v: the caller draws it within
    +-step/2. comparator=False leaves out the comparator's runs (noise, trim
    step, integration time): the model is then noiseless, for a caller that
    reads DC codes alone (bench adc)."""
    array = lm.read_array(netlist_text(env))
    cp_f, step_diff, cp_ratio, kick_gain = cp_figures(env, run_dir, array)
    if comparator:
        noise, trim_step, tint, gm_ratio, delta = comparator_figures(env, run_dir)
    coef, rms, hd3_db = boot_figures(env, run_dir)
    # the decision sees the held value plus the input's share of the strobe's kick
    # (doc/notes/model_gain.md): it adds to the switch's gain
    switch_gain = coef[1]
    coef = (coef[0], coef[1] + kick_gain) + tuple(coef[2:])
    if not comparator:
        params = lm.Params(vref_v=float(env["vref"]), vcm_v=float(env["vcm"]), cp_f=cp_f,
                           temp_c=float(env["temp"]), noise_cmp_v=0.0, vos_v=vos_v, boot=coef)
        return array, params, {"cp_pct": 100 * cp_ratio, "cp_ff": cp_f * 1e15, "msb_step_mv": step_diff * 1e3,
                               "boot_gain": switch_gain, "kick_gain": kick_gain, "sampling_gain": coef[1],
                               "boot_fit_rms_uv": rms * 1e6}
    params = lm.Params(vref_v=float(env["vref"]), vcm_v=float(env["vcm"]), cp_f=cp_f,
                       temp_c=float(env["temp"]), noise_cmp_v=noise, vos_v=vos_v, boot=coef)
    c_tot = lm.draw_side(array).c_side_f + cp_f
    figures = {
        "cp_pct": 100 * cp_ratio,
        "cp_ff": cp_f * 1e15,
        "c_side_pf": (c_tot - cp_f) * 1e12,
        "msb_step_mv": step_diff * 1e3,
        "noise_comp_uv": noise * 1e6,
        "tint_ns": tint * 1e9,
        "gm_ratio": gm_ratio,
        "delta_mv": delta * 1e3,
        "step_mv": trim_step * 1e3,
        "ktc_uv": lm.ktc_rms_v(c_tot, params.temp_c) * 1e6,
        "boot_gain": switch_gain,
        "kick_gain": kick_gain,
        "sampling_gain": coef[1],
        "boot_a2_per_v": coef[2],
        "boot_a3_per_v2": coef[3],
        "boot_offset_mv": coef[0] * 1e3,
        "boot_tau_ps": coef[4] * 1e12,
        "boot_fit_rms_uv": rms * 1e6,
        "boot_hd3_db": hd3_db,
    }
    return array, params, figures
