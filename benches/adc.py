#!/usr/bin/env python3
"""Bench adc: the whole Lagaz ADC on transistors, controller in d_cosim.

VDD and VREF ramp from 0 V, rst_n is released, the power-up calibration runs
with the first input already present (design review D6), then eight DC
inputs spread over +-0.8 V, each at the centre of the code that the model
gives it at this corner (below), are converted and read on dvalid (design
review D1). Printed: fit_err_lsb, gain_err_pct, fs_v, zero_mv, power_uw
(VDD and VREF over seven whole conversions; power_vdd_uw and power_vref_uw
apart), trim_code and code1..code8, vin1_mv..vin8_mv.

Model against transistors (row model_agreement): before the ADC's run, the
model's block runs that its DC codes read are made here at the same corner,
in the same folder (benches/modelbench.py: top-plate parasitic with the
comparator strobing, sampling switch; not the comparator's noise or
integration time), and the model converts the inputs with nominal
capacitors (the transistor run has no mismatch draw), no noise (the
transistor run has none: ngspice's devices are silent in transient) and no
residual offset (the nominal comparator's offset after trim lies within
half a trim step, about 0.2 LSB, of a sign that the model does not know).
The eight nominal inputs (dcfit.dc_inputs) are first moved to the centres of
the model's codes (lagaz_model.code_centre), so each lies half a code from
the model's transitions. Printed: model_code1..8, model_margin1..8_lsb (the
input's distance to the model's nearer transition, in that code's width),
model_margin_lsb (the smallest), model_cp_pct, model_boot_gain (the
switch), model_kick_gain (the input's share of the strobe's kick) and
model_sampling_gain (their sum, the model's a1), and
model_diff_lsb, the largest |code_i - model_code_i|.

Sources: VDD through 0.5 ohm, VREF through 1 ohm and 1 nH, clock
and rst_n through 50 ohm and 1 kohm with 0.2 ns and 1 ns edges, each input
through 100 ohm with 2 ns edges. signoff runs it as a command bench:
$SIGNOFF_HEADER (models, corner, seed) and $SIGNOFF_NETLIST (the leaves)
are included in the deck written here, in $SIGNOFF_DIR.

--vos-mv X (benches adc_vos_pos and adc_vos_neg, second review case R1):
the leaves' netlist is copied with an ideal source of X mV in series with
the gate of the comparator's main device on inp, standing for a mismatch
draw with a large raw offset of known sign; the calibration must trim it,
so the fitted line's zero crossing (zero_abs_mv) stays small.
--inputs N --span V: N inputs over +-V in place of eight over +-0.8 V. The
R1 benches convert the four middle inputs of the eight (+-115 and +-344 mV):
the zero crossing of a line through them is as exact as through all eight
(each code is read to the same half LSB, and the mean input is 0 V in both),
in 4 conversions less.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import compbench  # noqa: E402
import lagaz_model  # noqa: E402
import modelbench  # noqa: E402
import dcfit  # noqa: E402
import readout  # noqa: E402

PERIOD = 62.5e-9          # 16 MHz clock: 16 cycles a conversion, 1 MS/s
FRAME = 16 * PERIOD
WAIT = 48                 # the controller's power-up wait, cycles (rtl/lagaz_sar.sv)
CAL_CYCLES = WAIT + 7 * 8
CLK_START = 250e-9        # first rising clock edge, once VDD is up
RST_RELEASE = CLK_START + 2 * PERIOD + 15e-9
BITS = [f"dout{k}" for k in range(9, -1, -1)]
# Lines of ngspice's output that void a run.
FAILED = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|failed!|cannot open|unable to open")


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("dir", "header", "netlist", "vdd", "vref", "vcm", "corner", "temp")}
    except KeyError as missing:
        sys.exit(f"adc: {missing} is not set: run this bench through signoff (signoff sim signoff/lagaz.toml adc)")


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def input_waves(vin, vcm, t_cal):
    """PWL points of vinp and vinn: the first input from t=0 (through calibration),
    each next one set in cycle 10 of the conversion before, long after its hold."""
    p, n = [(0, vcm + vin[0] / 2)], [(0, vcm - vin[0] / 2)]
    for i in range(1, len(vin)):
        t = t_cal + (i - 1) * FRAME + 10 * PERIOD
        p += [(t, vcm + vin[i - 1] / 2), (t + 2e-9, vcm + vin[i] / 2)]
        n += [(t, vcm - vin[i - 1] / 2), (t + 2e-9, vcm - vin[i] / 2)]
    return pwl(p), pwl(n)


def deck(env, vin, netlist):
    vdd, vref, vcm = float(env["vdd"]), float(env["vref"]), float(env["vcm"])
    first_edge = CLK_START + 3 * PERIOD          # the first rising edge after rst_n rises
    t_cal = first_edge + CAL_CYCLES * PERIOD     # about when cal_done rises
    t_stop = t_cal + (len(vin) + 0.5) * FRAME
    t_from, t_to = t_cal + FRAME, t_cal + len(vin) * FRAME   # seven whole conversions
    vinp, vinn = input_waves(vin, vcm, t_cal)
    probes = " ".join(f"v({name})" for name in ["dvalid", *BITS])
    trims = " ".join(f"v(xdut.t{k})" for k in range(6, -1, -1))
    return f"""* Lagaz whole ADC at {env['corner']}
.include "{env['header']}"
.include "{netlist}"
.include "lagaz_adc_top.spice"
.include "{ROOT}/rtl/lagaz_sar.spice"

* Supplies from 0 V, through the bench's source impedances. VDD has no
* inductance: with 1 nH its current rang at every clock edge and the step
* control followed it, 3.2 times the time points (doc/notes/adc_vdd_inductor.md).
Vsup vdd_s 0 PWL(0 0 200n {vdd})
Rsup vdd_s vdd 0.5
Vref_s vref_s 0 PWL(0 0 200n {vref})
Rref vref_s vref_l 1
Lref vref_l vref 1n
* Clock (16 MHz, 0.2 ns edges, 50 ohm) and reset (1 ns edge, 1 kohm).
Vclk clk_s 0 PULSE(0 {vdd} {CLK_START - PERIOD / 2:.6e} 0.2n 0.2n {PERIOD / 2 - 0.2e-9:.6e} {PERIOD:.6e})
Rclk clk_s clk 50
Vrst rst_s 0 PWL(0 0 {RST_RELEASE:.6e} 0 {RST_RELEASE + 1e-9:.6e} {vdd})
Rrst rst_s rst_n 1k
* Inputs around vcm through 100 ohm, 2 ns edges.
Vinp inp_s 0 {vinp}
Rinp inp_s vinp 100
Vinn inn_s 0 {vinn}
Rinn inn_s vinn 100

Xdut vinp vinn clk rst_n {' '.join(BITS)} dvalid cal_done vref vdd 0 lagaz_adc

* The whole ADC has about 1,400 MOS, each about 3.7 us of model evaluation
* an iteration on this machine (doc/notes/adc_cpu_time.md), so the run is
* long. reltol 1e-3 (a Newton tolerance of 0.6 mV at
* 0.6 V, against a fit limit of 2 LSB, 3.5 mV) keeps it within the bench's
* minutes. The truncation tolerance stays at the 1 that XSPICE imposes: at 7
* the run stopped with "timestep too small" at 11.75 us (CI run of commit
* 6b40faf, tt).
* The trim code is read at the end of the last whole conversion, not at the
* run's last point, which may fall short of t_stop by rounding ("out of
* interval" in the R1 benches' runs of commit b52d1ec).
.control
option reltol=1e-3
save v(dvalid) {' '.join(f'v({b})' for b in BITS)} v(cal_done) {trims} v(vdd_s) v(vref_s) i(vsup) i(vref_s)
tran 1n {t_stop:.6e} 0 5n
rusage all
meas tran t_cal when v(cal_done)={vdd / 2} rise=1
let p_vdd = -v(vdd_s)*i(vsup)
let p_vref = -v(vref_s)*i(vref_s)
meas tran e_vdd integ p_vdd from={t_from:.6e} to={t_to:.6e}
meas tran e_vref integ p_vref from={t_from:.6e} to={t_to:.6e}
{chr(10).join(f'meas tran trim{k} find v(xdut.t{k}) at={t_to:.6e}' for k in range(6, -1, -1))}
set wr_singlescale
wrdata words.txt {probes}
echo "adc_stop = {t_stop:.6e}"
echo "adc_window = {t_to - t_from:.6e}"
.endc
.end
"""


def top_only(path):
    """The .subckt lagaz_adc of the top's netlist, without xschem's copies of
    the leaves: those come from $SIGNOFF_NETLIST, as signoff gives them."""
    text = Path(path).read_text()
    start = text.find(".subckt lagaz_adc ")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        sys.exit(f"adc: {path} holds no .subckt lagaz_adc: run make netlists")
    return text[start:end] + ".ends\n"


def figure(text, name):
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0].lower() == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise RuntimeError(f"adc: ngspice printed no value for {name}")


def main():
    parser = argparse.ArgumentParser(description="whole-ADC bench (run through signoff)")
    parser.add_argument("--vos-mv", type=float, default=None,
                        help="extra offset in series with the comparator's main device on inp, mV")
    parser.add_argument("--inputs", type=int, default=8, help="number of DC inputs")
    parser.add_argument("--span", type=float, default=0.8, help="the inputs spread over +-span, V")
    args = parser.parse_args()
    env = environment()
    folder = Path(env["dir"])
    vin = dcfit.dc_inputs(args.inputs, args.span)
    netlist = env["netlist"]
    if args.vos_mv is not None:
        try:
            netlist = compbench.netlist_with_offset(netlist, args.vos_mv, folder)
        except compbench.BenchError as err:
            sys.exit(f"adc: {err}")
    model_codes = blocks = None
    if args.vos_mv is None:
        # The model at this corner (Cp and the sampling switch; the comparator's noise and
        # integration time are the model bench's, not read here), then each input moved to
        # the centre of the code that the model gives it, before the transistors run.
        try:
            array, params, blocks = modelbench.block_parameters(env, folder, comparator=False)
            nominal = (lagaz_model.draw_side(array), lagaz_model.draw_side(array))
            centres = [lagaz_model.code_centre(v, array, nominal, params) for v in vin]
        except (compbench.BenchError, modelbench.cm.MeasureError, lagaz_model.ModelError) as err:
            sys.exit(f"adc: model: {err}")
        vin = [centre for _, centre, _, _ in centres]
        model_codes = [int(c) for c in lagaz_model.convert(vin, 0.0, array, nominal, params)]
        if model_codes != [code for code, _, _, _ in centres]:
            sys.exit(f"adc: model: the centred inputs read {model_codes}, not their codes")
        margins = [lagaz_model.transition_margin_lsb(v, lower, upper) for v, (_, _, lower, upper) in zip(vin, centres)]
    (folder / "lagaz_sar.vvp").unlink(missing_ok=True)
    (folder / "lagaz_sar.vvp").symlink_to(ROOT / "build" / "lagaz_sar.vvp")
    (folder / "lagaz_adc_top.spice").write_text(top_only(ROOT / "build" / "xschem" / "lagaz_adc.spice"))
    (folder / "adc.sp").write_text(deck(env, vin, netlist))
    with open(folder / "adc.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "adc.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "adc.log").read_text(errors="replace")
    bad = [line for line in text.splitlines() if FAILED.search(line)]
    if done.returncode != 0 or bad:
        sys.exit(f"adc: ngspice failed (exit {done.returncode}): {bad[:3]}; see {folder}/adc.log")
    vdd = float(env["vdd"])
    rows = readout.read_table(folder / "words.txt", 2 + len(BITS))   # time, dvalid, dout9..dout0
    got = readout.words(rows, vdd)
    if len(got) != len(vin):
        sys.exit(f"adc: {len(got)} words on dvalid, expected {len(vin)}")
    codes = [word for _, word in got]
    figures = dcfit.dc_figures(vin, codes)
    trim = 0
    for k in range(6, -1, -1):
        level = figure(text, f"trim{k}")
        if 0.1 * vdd < level < 0.9 * vdd:
            sys.exit(f"adc: trim bit {k} reads {level:.3f} V")
        trim = 2 * trim + (level > vdd / 2)
    window = figure(text, "adc_window")
    power = (figure(text, "e_vdd") + figure(text, "e_vref")) / window
    figure(text, "t_cal")  # calibration must have ended
    print(f"fit_err_lsb = {figures['fit_err_lsb']:.4f}")
    print(f"gain_err_pct = {figures['gain_err_pct']:.4f}")
    print(f"fs_v = {figures['fs_v']:.5f}")
    print(f"zero_mv = {1e3 * figures['zero_v']:.4f}")
    print(f"zero_abs_mv = {1e3 * abs(figures['zero_v']):.4f}")
    if args.vos_mv is not None:
        print(f"extra_offset_mv = {args.vos_mv:.3f}")
    print(f"power_uw = {1e6 * power:.3f}")
    print(f"power_vdd_uw = {1e6 * figure(text, 'e_vdd') / window:.3f}")
    print(f"power_vref_uw = {1e6 * figure(text, 'e_vref') / window:.3f}")
    print(f"trim_code = {trim}")
    for i, (v, code) in enumerate(zip(vin, codes), 1):
        print(f"vin{i}_mv = {1e3 * v:.4f}")
        print(f"code{i} = {code}")
    if model_codes is not None:
        for i, (code, margin) in enumerate(zip(model_codes, margins), 1):
            print(f"model_code{i} = {code}")
            print(f"model_margin{i}_lsb = {margin:.4f}")
        print(f"model_margin_lsb = {min(margins):.4f}")
        print(f"model_cp_pct = {blocks['cp_pct']:.4f}")
        print(f"model_boot_gain = {blocks['boot_gain']:.6f}")
        print(f"model_kick_gain = {blocks['kick_gain']:.6f}")
        print(f"model_sampling_gain = {blocks['sampling_gain']:.6f}")
        print(f"model_diff_lsb = {max(abs(a - b) for a, b in zip(codes, model_codes))}")


if __name__ == "__main__":
    main()
