Design review
=============

The plan of Lagaz was reviewed before design work by reviewers who had no
part in it, working concrete cases through it by hand (first round, findings
D1 to D11), and read again later (second round, cases R1 to R3). The plan
was fixed for each finding; no limit was eased. This table keeps the result:
the failing case, its severity, the fix, and the test or run that covers it
now. "Not covered yet" names the part of the work that will cover it.

Runs named here are signoff runs of ``signoff/lagaz.toml``: ``signoff sim``
of one bench at one corner while designing, and the whole ``signoff run``
that CI makes.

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
     - ``tests/sar_tb.sv`` (``make test``) checks the first ``dvalid`` word;
       bench ``adc`` reads codes only on ``dvalid`` and fails unless it
       reads exactly eight words (rows dc_fit_typ, dc_fit).
   * - D2
     - Full scale is +-0.898 V/(1 + Cp/C_side); a +-0.9 V near-Nyquist sine
       clips and reads 45-46 dB.
     - breaks sndr if the stimulus is +-0.9 V
     - A full-scale input is the converter's own full scale; the sndr bench
       drives -0.09 dB of it.
     - Bench ``adc`` prints ``fs_v`` (the converter's own full scale from
       the fitted line). The sndr bench is not built yet (the model's
       issue).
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
       0.69 mV.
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
     - Row trim_range (signed) at every corner. The planted fault with the
       trim gates swapped is not built yet (the faults' issue).
   * - D6
     - ``smp`` during calibration not given: with ``smp`` = 1 the inputs
       overpower the vcm tap and the search ends at code 0.
     - breaks model_agreement and the residual in use
     - ``smp`` = 0, ``hi`` = ``lo`` = 0 and ``dvalid`` = 0 throughout
       calibration.
     - ``tests/sar_tb.sv`` asserts it; bench ``adc`` calibrates with its
       first input (-0.8 V) already present.
   * - D7
     - Calibration at vcm = 0.6 V; at an input common mode of 0.63 V the
       stored correction is about 22 % short at ss_cold.
     - degrades margin
     - Keep the tap; the datasheet gives the common-mode range.
     - Not covered yet: residual runs at 0.57 and 0.63 V belong to the
       crossings run before the corners close (next issue).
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
     - Not covered yet: the flow bench (the flow's issue).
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
