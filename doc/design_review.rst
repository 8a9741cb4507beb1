Design review
=============

The architecture of Lagaz was reviewed before design work by reviewers who
had no part in it, working concrete cases through it by hand (first round,
findings D1 to D11), and read again later (second round, cases R1 to R3).
The first cut was then reviewed on its netlists, benches and runs (F1 to
F8), and the change of the trim DAC to sign and magnitude with a tail for
each pair in two more rounds (T1 to T5, U1 to U5). The landed project
(drawn core, model, logic, CI) was read again (G1 to G11), and the plan
changed after it (V1 to V5); the rows below cover the findings on CI's
cost, the DC agreement and the common-mode crossing (G6, G7, G11, V1);
the others are not covered yet. The architecture was
fixed for each finding; no limit was eased. This table keeps the result:
the failing case, its severity, the fix, and the test or run that covers it
now. "Not covered yet" says why.

Runs named here are signoff runs of ``signoff/lagaz.toml``: ``signoff sim``
of one bench at one corner while designing, and the whole ``signoff run``
that CI makes. Run D is the clean-clone CI run of commit 4a4d7bf (the
comparator's schematic in every bench), run F that of commit 3344a6c (its
extraction), run G that of commit 702e342 (the benches cut to what their
figures need), run J that of commit cbbaaf3 (the fn and fp MIMs moved
apart; the README's and the datasheet's figures), as the README and
doc/runs.md name them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - After calibration the SAR register still holds the trim code in bits
       [9:3]; the first cycle 0 would put it out with ``dvalid`` = 1.
     - breaks dc_fit, dc_fit_typ, model_agreement
     - ``cal_done`` clears the SAR register; the first cycle 0 after it has
       ``dvalid`` = 0, so the first word is a full conversion
       (rtl/lagaz_sar.sv).
     - Bench ``logic`` (rows logic_bench, logic_reset; ``tests/sar_tb.sv``,
       also in ``make test``): with +4 mV of raw offset (trim code 70) and
       -0.79 V at the input, the first ``dvalid`` word is 62, one
       conversion after ``cal_done``; every word is checked against the
       input sampled in its conversion. Bench ``adc`` reads codes only on
       ``dvalid`` and fails unless it reads exactly eight words (rows
       dc_fit_typ, dc_fit).
   * - D2
     - Full scale is +-0.898 V/(1 + Cp/C_side); a +-0.9 V near-Nyquist sine
       clips and reads 45-46 dB.
     - breaks sndr if the stimulus is +-0.9 V
     - A full-scale input is the converter's own full scale; the sndr bench
       drives -0.09 dB of it.
     - Bench ``model`` (row sndr, every corner) measures each corner's own
       full scale from its top-plate parasitic, drives -0.09 dB of it and
       prints ``fs_v`` and ``amp_v`` beside ``sndr_db``; bench ``adc``
       prints ``fs_v`` from the line fitted to its eight codes. The
       datasheet's SNDR against amplitude (``doc/plots.py``, from the
       model bench's figures of a whole signoff run) shows a +-0.9 V sine
       clipping. Figures in the README and the datasheet, run J.
   * - D3
     - The trim range is capped by the nulling pair's large-signal limit,
       r*2/(gm/Id)_main: 13-27 mV with r = 1/4 at ss_cold.
     - breaks trim_range, residual_offset at ss_cold
     - gm/Id of the main pair measured at ss_cold first; r and delta sized
       from the large-signal bound (doc/notes/trim_gm_ratio.md).
     - Bench ``trim_range`` at every corner on the schematic (rows
       trim_range, trim_step); it prints gm/Id of both pairs, r and delta.
       A ``signoff sim`` run at ss_cold read gm/Id 16.7 (main) and 16.7
       (nulling), r = 0.69, delta = 0.50 mV, a range of +-43 mV and a
       largest step of 0.82 mV; at tt 11.7, 0.69, 0.50 mV, +-43 mV and
       0.69 mV. On the extracted core (run F): ranges 36.7 to 40.4 mV,
       steps at most 0.768 mV.
   * - D4
     - B-half drivers written as inverters: P and N move together and every
       code after b9 is 1.
     - breaks dc_fit, model_agreement
     - A-half driver inverts ``dn``; B-half driver is non-inverting (two
       stages, the last between GND and VREF).
     - Bench ``cdac_step`` prints the top-plate step for one ``dn`` and one
       ``up`` (project rows cdac_dn8_sign, cdac_up8_sign: -222 and +222 mV
       in ``signoff sim`` runs at the four corners); bench ``adc``.
   * - D5
     - Trim sign stated only as an outcome; a wrong wiring makes the offset
       rise with code (+10 mV raw ends at code 127 with +48 mV).
     - breaks residual_offset
     - Signs fixed at the netlist (tap[0] at the GND end, ``trim_p`` =
       tap[k], the ``trim_p`` nulling device shares its drain with the
       ``inn`` main device); trim_range is signed.
     - Row trim_range (signed) at every corner. Planted fault
       ``trim_gates_swapped`` (``tests/faults/trim_gates_swapped.patch``:
       the nulling pair's gates exchanged in ``lagaz_comp``) must fail
       spec:trim_range; signoff's faults check runs it in CI.
   * - D6
     - ``smp`` during calibration not given: with ``smp`` = 1 the inputs
       overpower the vcm tap and the search ends at code 0.
     - breaks model_agreement and the residual in use
     - ``smp`` = 0, ``hi`` = ``lo`` = 0 and ``dvalid`` = 0 throughout
       calibration.
     - Bench ``logic`` checks ``smp`` = ``hi`` = ``lo`` = ``dvalid`` = 0,
       the az/en pattern of the trials and the trial code at every cycle
       of 13 calibrations, on the RTL and, inside bench ``flow``, on the
       routed netlist; bench ``adc`` calibrates with its first input
       (-0.8 V) already present.
   * - D7
     - Calibration at vcm = 0.6 V; at an input common mode of 0.63 V the
       stored correction is about 22 % short at ss_cold.
     - degrades margin
     - Keep the tap; the datasheet gives the common-mode range.
     - Crossings (``make crossings``, outside CI): trim_search and
       trim_range at ss_cold with the input common mode at 0.57 and 0.63 V;
       results in doc/crossings.md (see T5).
   * - D8
     - At track start the top plate returns to the previous sample while the
       bootstrapped gate rises: Vgd about 2.09 V at 1.32 V.
     - degrades reliability
     - Cycle 0 clears ``hi``/``lo`` with ``az`` = 1 (top plates at vcm);
       ``smp`` rises at cycle 1.
     - Controller sequence in ``tests/sar_tb.sv``; bench ``boot_stress``
       (project row boot_oxide, at most 1.65 V, every corner) steps the
       input 0.15 to 1.05 V while ``smp`` = 0 and prints the largest
       gate, drain and source pair of any device of ``lagaz_boot``
       (1.44 to 1.49 V in ``signoff sim`` runs at the four corners). Pairs
       with the substrate reach about 2.1 V (``vmax_bulk_v``, printed, not
       held): the boosted gate over the grounded p-substrate while the
       channel is on; an isolated p-well would bound them (not tried).
   * - D9
     - One driver per unit: about 5,300 MOS, 30-50 min per corner.
     - breaks CI time
     - One driver per weight, w or ng scaled (54 MOS a side); every bench
       timed at tt.
     - The README's table of bench CPU times; ``minutes`` set per bench.
       Not met: with about 1,400 MOS the whole-ADC run takes 20 to 23
       minutes of one thread a corner in the whole ``signoff run`` of
       commit 1bd01cf (8 runs at once; 38 minutes before the bench's VDD
       lost its 1 nH, doc/notes/adc_vdd_inductor.md). It stands in
       signoff/pending as ``adc_cpu_time``.
   * - D10
     - A 1.14 um square MIM is under 1.3 um^2 (MIM.f); the count is 1023
       switched units plus dummies.
     - degrades
     - Unit 1.15 um square; 2 x 511 + 2 dummies = 1024 a side.
     - ``build/xschem/lagaz_cdac.spice`` holds 1024 instances of
       ``cap_cmim w=1.15u l=1.15u`` (run of ``make netlists``); the DRC of
       one unit comes with the drawn array.
   * - D11
     - The controller draws nothing in ngspice, so ``adc.power_uw`` reads
       low against the whole macro.
     - cosmetic for the gate, misleading in the datasheet
     - The row's scope is the transistors; the controller's power from
       OpenROAD is printed apart.
     - Bench ``flow`` prints ``power_uw``, the routed controller's power
       at the typical Liberty corner (1.20 V, 25 C) from OpenSTA with the
       routed netlist's parasitics and the activity of 64 gate-level
       conversions; the datasheet adds it to ``adc.power_uw``. The
       architecture's 50 uW budget for it is missed (figures in the
       README; open in ``signoff/pending`` as controller_power).
   * - R1
     - No whole-ADC run has an offset to trim, so a broken calibration path
       (trim bus wired in reverse at the top, or stuck at 64) passes every
       row: at zero offset a reversed bus still ends at code 63.
     - breaks the residual in use, unseen by dc_fit and model_agreement
     - Suggested: run ``adc`` at tt with fixed-seed mismatch draws of large
       raw offset of each sign, and hold the fitted line's zero crossing
       within 1.5 mV plus the fit's quantization error.
     - Benches ``adc_vos_pos`` and ``adc_vos_neg``: the ``adc`` bench with an
       ideal +12 or -12 mV source in series with the gate of the comparator's
       main device on inp (``benches/adc.py --vos-mv``), standing for a draw
       of large raw offset of each sign (signoff's mismatch draws cannot be
       chosen by their offset). Project rows ``r1_zero_pos`` and
       ``r1_zero_neg`` hold the fitted line's zero crossing within 1.5 mV
       plus half an LSB (0.88 mV) for the quantization of the eight codes,
       at tt. ``signoff sim`` runs at tt: trim code 82 and zero crossing
       0.00 mV for +12 mV, code 46 and -0.65 mV for -12 mV (code 63 with no
       extra offset). By the case's reasoning a trim bus reversed or stuck
       in the top would end near code 63 and leave about 12 mV; no such
       wiring fault has been planted and run.
   * - R2
     - Offset trimmed with rested trim nodes, but conversions strobe every
       clock: kickback through seven series T-gates shifts the trim nodes
       (about 17 mV of common kick left at 1 Mohm and 20 fF).
     - breaks residual_offset in use
     - Trim nodes decoupled (300 fF a side) and the tree sized for the
       conversion rate (doc/notes/comp_vcm_tau.md).
     - Bench ``trim_search`` measures the offset left at the first strobe
       of a conversion frame (after six cycles without strobes, as b9) and
       at the strobes that follow one a clock (b8..b0, one step of a second
       search each, in a whole 16-clock frame), and reports the worse (row
       residual_offset, 10 samples at each corner).
   * - R3
     - The 16-clock wait is too short for the decoupled vcm tap to charge
       at power-up (tau about 0.58 us with 10 pF and both top plates).
     - breaks residual_offset after power-up
     - The controller waits 48 cycles (3 us) with ``az`` = 1 and code 64
       before the first trial, whose strobe comes 55 cycles (3.44 us) after
       ``rst_n`` rises; the vcm decoupling is 300 fF. A ``signoff sim`` run
       of ``trim_range`` at ss_cold, starting from 0 V with both top plates
       on ``az``, read a vcm time constant of 361 ns and vcm within 0.1 mV
       after 3.24 us (doc/notes/comp_vcm_tau.md).
     - Bench ``adc`` starts with VDD, VREF, vcm and the top plates at 0 V
       and calibrates with the first input present; ``trim_range`` prints
       ``vcm_tau_ns`` and the settling of vcm and the trim nodes at each
       corner.
   * - F1
     - No bench measured how fast ``trim_p`` - ``trim_n`` settles after a
       code change; the trial strobes 437 ns after it.
     - breaks residual_offset near a trial's threshold
     - Measured, and the tree sized for it: levels 1 and 2 at 0.6/3 um
       (1.5 um left 416 ns at ss_cold, doc/notes/comp_trim_settle.md).
     - Bench ``trim_range`` runs the code steps 64-32-64-96-64, 64-63-64
       (the crossbar's swap) and 64-65 with az = 1 and the clock held, and
       prints each from the code's change at the pins to a quarter step;
       project row ``trim_settle`` (at most 437 ns, every corner) holds the
       worst. ``signoff sim signoff/lagaz.toml trim_range --corner tt,ss_cold,ss_hot,ff_hot`` on commit 4754b2f: worst 49 ns at tt, 291 ns at ss_cold (64 to 96), 69 ns at ss_hot, 25 ns at ff_hot. On the extracted core (run F): 63 ns at tt, 350 ns at ss_cold (64 to 32), 86 ns at ss_hot, 29 ns at ff_hot.
   * - F2
     - Two 7-bit T-gate trees were 1,016 of the comparator's 1,183 MOS and
       90 % of its iteration cost; CI took 85 of its 120 minutes.
     - breaks landing
     - The sign-magnitude trim DAC (two 6-bit trees and a crossbar, 260
       MOS); benches that simulate no idle time (clock held while en = 0,
       mismatch samples from the operating point at code 64, shorter
       input-side searches, four inputs in the R1 benches).
     - The README's CPU table (``signoff sim`` runs at tt, one thread a
       run) and CI's time: the clean-clone ``.ci/run`` of commit 3344a6c
       (run F, the comparator's extraction in every bench that places it;
       its small couplings grounded, without which a trim_search sample
       took 34 CPU-minutes: doc/notes/pex_coupling_fill.md) passed in 101
       minutes and 615 CPU-minutes on 8 cores (that of 48b925a, on the
       schematic, 76 and 505).
       Not met: the per-bench targets and CI's budget stand in
       signoff/pending (adc_cpu_time, comp_bench_cpu_time, ci_cpu_budget)
       with their figures; the attempts are in doc/notes/comp_cpu_time.md.
   * - F3
     - ``lagaz_boot.sch``, ``lagaz_cdac.sch`` and ``lagaz_adc.sch`` were
       written by scripts.
     - degrades the product's form
     - The schematics are the sources, edited as schematics with xschem's
       vector instance names; the writers are gone.
     - The tree itself. Netlisted before and after, device by device: the
       three netlists were equal (instances, nodes, parameters).
   * - F4
     - Project files named the task tracker and the steering documents instead of speaking in the project's own terms.
     - degrades the product's form
     - The project's own terms; its documents cited by title and section.
     - The tree itself (a search of the tracked files for those words).
   * - F5
     - The R1 benches found the comparator's main device by the line
       ``XM1 fn inp``, which an extracted netlist does not have.
     - breaks r1_zero_pos, r1_zero_neg after layout
     - The offset hook finds every MOS of ``lagaz_comp`` whose channel
       joins ``fn`` and ``tail`` (under any name, drain and source in
       either order) and refuses one whose gate is not ``inp``; the noise
       deck's gm and Id and the mismatch tags find the first-stage devices
       by their channels alike (``benches/compbench.py``).
     - ``tests/test_comp_bench.py`` (renamed, finger-split devices; a
       netlist without the device, or with its gate elsewhere, fails);
       rows r1_zero_pos and r1_zero_neg on the extracted core since
       ``signoff/lagaz.toml`` simulates it (``signoff sim
       signoff/lagaz.toml adc_vos_pos --corner tt``: zero 0.00 mV, trim
       code 82, the offset source on the four units of the main device).
   * - F6
     - ``benches/comp_tdec.sp`` included the kit's standard cells by an
       absolute path.
     - breaks decision_time on another machine
     - The deck places the kit's buffers by name and signoff supplies
       their netlists, as for the command benches.
     - ``signoff sim signoff/lagaz.toml comp_tdec --corner tt`` with the kit
       under ``/opt/pdk`` and under another PDK_ROOT (a link): tdec_ns 1.24
       in both, the second deck naming no ``/opt/pdk`` path.
   * - F7
     - The RTL opened with a long summary and cited review numbers.
     - cosmetic
     - One sentence at the top; sequences in the architecture.
     - The tree itself.
   * - F8
     - The comparator's offset depends on the history of its strobes by up
       to about 1 mV between runs of one sample, unexplained.
     - degrades residual_offset's margin
     - Explain it by runs or bound it by one, on the schematic and on the
       extracted core.
     - On the schematic: ``make history`` (benches/trim_history.py,
       outside CI, commit 8704b9a) reads the residual at the first strobe
       of frames and at the strobe train after four histories of the same
       code (trim_search's own sequence; the code held from the operating
       point; 32 strobes at +400 mV first; at -400 mV first). Samples 1 and
       3 at tt: all four histories read the same (+0.320/+0.272 mV and
       +0.320/+0.336 mV), a spread under the 0.13 mV that the brackets
       resolve; sample 2 stopped with "timestep too small" in one history.
       The up to 1 mV of the first cut is not reproduced on this
       comparator; the 0.33 mV between a wide and a narrow search
       (doc/notes/trim_step_centre.md) is, and trim_range searches each
       step's two codes alike. On the extracted core (``make history``
       with ``signoff/lagaz.toml`` simulating it, run by hand at the
       commit that made it the benches' netlist): samples 1 to 3 at tt,
       codes 62, 73 and 63, read the same in all four histories for
       samples 1 and 3 (+0.320 and +0.192 mV at the first strobe) and
       within one 128 uV bracket for sample 2 (+0.064 mV, and -0.064 mV
       after the train at +400 mV); the later strobes read the same in
       every history. Not covered yet: samples with raw offsets above
       about 6 mV; open in signoff/pending.
   * - T1
     - ``trim_p`` behind a tree and ``trim_n`` on a stiff tap: the strobe's
       common-mode kick recovers at two rates and becomes differential.
     - breaks residual_offset in use
     - Both trim nodes behind matched seven-T-gate paths (two tree levels
       of 0.6/3 um, four of 1/5 um and one crossbar T-gate) with 300 fF
       each.
     - Bench ``trim_search`` reports the worse of the first strobe of a
       frame and the nine that follow one a clock (row residual_offset,
       10 samples at each corner).
   * - T2
     - Driving one nulling gate alone moves the pair's common mode with the
       code; the step near code 127 grows.
     - breaks trim_range margin and trim_step
     - The complementary drive stays: ``trim_p`` = tap[k], ``trim_n`` =
       tap[127-k]; a DC run of the netlist over codes 0, 1, 31, 32, 62 to
       65, 95, 96, 126 and 127 read ``trim_p`` - ``trim_n`` = (2k - 127)
       x 0.5045 mV and ``trim_p`` = tap[k] at tt (scratch deck).
     - ``trim_range`` reads the steps at codes 0-1 and 126-127 as well as
       63-64 and 64-65 (row trim_step). The run of F1: end steps 0.672 mV at tt, ss_hot and ff_hot and 0.224 mV at ss_cold, centre steps 0.608 to 0.704 mV.
   * - T3
     - ``vcm`` and ``trim_n`` on one tap: the az switches' charge leaves
       ``trim_n`` off at the calibration strobe.
     - breaks residual_offset
     - ``vcm`` is a node of its own, the middle of the split centre
       segment; no trim gate reaches it.
     - Bench ``trim_search`` at every corner (row residual_offset).
   * - T4
     - PMOS-only switches near threshold at ss_cold settle a 32-code move
       too slowly.
     - breaks residual_offset at ss_cold
     - T-gates kept.
     - Row ``trim_settle`` at ss_cold (see F1).
   * - T5
     - Main and nulling pairs on one tail: the correction's scale follows
       the input's common mode, 1.33 to 1.65 times too strong at 0.57 V at
       ss_cold.
     - breaks residual_offset off the nominal common mode
     - Each pair on a clocked tail of its own (main 1.2 um, nulling
       0.84 um: the pairs' width ratio 0.70).
     - Crossings at ss_cold with the input common mode at 0.57 and
       0.63 V (doc/crossings.md, ``make crossings`` on commit 4754b2f):
       trim_search's residual over 10 samples 0.18 to 1.47 mV at 0.57 V and
       0.06 to 1.30 mV at 0.63 V (raw offsets -7.7 to +14.8 mV), met, with
       a margin of 0.03 mV at 0.57 V; trim_range (the same samples) 46.1 to
       49.3 mV and steps up to 0.86 mV at 0.57 V, 35.4 to 38.0 mV and
       steps up to 0.70 mV at 0.63 V. The separate tails hold the nulling
       pair's current, but r = gm_null/gm_main still moves (0.75 to 0.84 at
       0.57 V, 0.58 to 0.65 at 0.63 V, 0.68 at 0.6 V) because the main
       pair's gm follows its own common mode: the residual's sign flips
       between the two, as a wrong scale of the correction does
       (doc/notes/comp_common_mode.md).
   * - U1
     - Calibrating at the sampled common mode corrects the code's scale but
       not r: the step grows at 0.57 V and the range falls at 0.63 V.
     - breaks trim_step, trim_range margin off 0.6 V
     - Separate ratioed tails (T5's fix).
     - As T5: trim_range at 0.57 and 0.63 V among the crossings.
   * - U2
     - In a strobe train the trim nodes sit above their rested level, which
       the lone calibration strobe never sees.
     - degrades residual_offset for large raw offsets
     - Separate tails; trim_search reports the worse of the first strobe
       and the train.
     - Bench ``trim_search`` (40 samples); R1 benches ``adc_vos_pos`` and
       ``adc_vos_neg`` with 12 mV of raw offset.
   * - U3
     - Trials that track the inputs would void the logic bench's check of
       ``smp`` = 0 and trim_search's meaning.
     - breaks the benches' meaning
     - The calibration stays at vcm with ``smp`` = 0.
     - ``tests/sar_tb.sv`` (``smp`` = 0 through calibration); bench
       ``trim_search``.
   * - U4
     - 3 min a trim_search sample does not follow from the device count
       (about 4.5 min by proportion).
     - breaks the CPU budget
     - Mismatch samples from the operating point at code 64, shorter
       input-side searches, no idle cycles simulated; CI's 360 CPU-minutes
       bind.
     - As F2.
   * - U5
     - Trials that sample the inputs would make the calibration depend on
       the input at power-up.
     - breaks offset removal at every power-up
     - The calibration at vcm with the inputs disconnected.
     - Bench ``adc`` calibrates with its first input present (rows dc_fit,
       dc_fit_typ); ``trim_search`` calibrates with the inputs floating on
       their top plates.
   * - G6
     - CI took 615 CPU-minutes and 101 minutes on 8 cores (run F): on a
       two-core machine over five hours.
     - breaks landing
     - Benches that simulate only what their figures need, the trim fault
       on a short bench, simulator settings kept only with the reference's
       decisions (doc/notes/ci_cost.md).
     - The README's CPU ledger and run G (an 8-core clean-clone
       ``.ci/run``; README and doc/runs.md give its time and CPU). Not
       met: the ledger after the cuts sums to about 357 CPU-minutes, over
       the 190 that bind on two cores, so the two-core rehearsal was not
       run; the floor and what in the cell sets it are in
       doc/notes/ci_cost.md. Open in signoff/pending (``ci_cpu_budget``).
   * - G7
     - Model and transistors differed by one code on some inputs (the
       transistors' gain 0.08 to 0.2 % above the model's), with inputs
       anywhere in their codes: model_agreement met with no margin.
     - degrades model_agreement
     - Traced by runs (doc/notes/model_gain.md): the strobe's kick on the
       floating top plates carries about 1.1e-3 of the input at tt, which
       the model's sampling gain missed; the model's Cp run strobes the
       comparator as in a conversion and reads that share
       (``kick_gain``); the ``adc`` bench puts its eight inputs at the
       centres of the model's codes and runs only the block runs that
       the DC agreement reads.
     - Bench ``adc`` prints each input's transistor code, model code and
       model distance to its nearest transition, and the smallest
       (``model_margin_lsb``). ``signoff sim`` at tt and ss_cold (commit
       be17176): the eight codes equal the model's at both (row
       model_agreement 0 LSB, margin 0.5 LSB); every corner in run G.
   * - G11
     - At the crossing ss_cold with the input common mode at 0.57 and
       0.63 V, trim_range stopped on mismatch sample 7: its centre's
       coarse search spanned +-7.7 mV.
     - degrades the crossing's evidence
     - The centre search spans +-32 mV (trim_range's plan).
     - The crossing re-run on samples 7 and 8 at both common modes
       (doc/crossings.md, section "Re-run: trim_range_wide"): all four
       runs met every row (range 34.1 to 45.7 mV, steps at most
       0.80 mV).
   * - V1
     - The per-bench CPU targets left most of CI without a target and sat
       below the cost of a strobe; by strobe count alone the floor was
       about 270 CPU-minutes.
     - breaks landing on a two-core machine
     - One ledger of every bench, build and fault (the README's CPU
       section, doc/notes/ci_cost.md); the raw offsets as a recorded make
       target (``make offsets``, doc/offsets.md); the residual search
       bracketed by the calibration; KLU, measured against the reference
       on samples 1 and 2 at tt and ss_cold.
     - The ledger and run G. Not met: the two-core rehearsal under
       ``taskset -c 0,1`` was not run, since the ledger's sum is over 190
       CPU-minutes (signoff/pending, ``ci_cpu_budget``).
