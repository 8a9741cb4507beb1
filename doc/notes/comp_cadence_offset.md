# Offset depends on the strobe cadence once mismatch is drawn (open)

Seen:
- Nominal schematic, code 64, tt: the residual at the first strobe and at
  the last strobe of a 16-clock frame agree (-0.320 mV both, 128 uV
  brackets; scratch run of the trim_search frames on the full cell).
- trim_search at tt, mismatch samples 1 and 2 (signoff sim ... --samples 3):
  first -0.704 / last -0.064 mV, and first -0.064 / last +0.704 mV. In
  sample 1's frame 2 the same input (+0.512 mV) gave 0 at the first strobe
  and 1 at the last.
- The tree-less scratch cell with a mismatch draw (seed 1): isolated strobes
  (one in 4 clocks) -1.62 and -1.65 mV, first strobe of frames -1.58 mV,
  last strobe -1.71 mV, every clock -1.76 mV: about 0.15 mV between isolated
  and back-to-back strobes without any trim.
- Waveforms of sample 1 at code 61: trim_p - trim_n moves by 0.15 mV
  between rested and back-to-back strobes (the kick of case (a); 84 uV on
  the nominal cell at code 70), i.e. about 0.1 mV input-referred.
- The same sample, code 61, started from its operating point instead of
  after the calibration sequence: isolated strobes gave +0.42 mV and the last
  strobe of frames > +0.32 mV, where trim_search (after calibration) had
  -0.70 and -0.06 mV.

So the trim nodes' kick explains about 0.1 mV and the core about 0.15 mV
of the cadence dependence; up to about 1 mV between runs of the same sample
with different histories is not explained yet. Next runs to make: isolated
strobes with and without the cycle-0 az pulse of a frame, and the history
before the frames (calibration against a start from the operating point).
trim_search reports the worse of first and last strobe, so the figure
includes the effect.

Later: these runs were made while the bench's sequencer passed 0 on az and
the code until their first change (doc/notes/comp_bench_sequencer.md, item
5), so the raw-offset search and the first cycles of the calibration ran at
code 0. With that fixed, samples 1 and 2 at tt read first/later strobes of
0.320/0.336 and 0.704/0.656 mV (trim_search with the frames of command Q).

With the sign-magnitude trim DAC and separate tails: `make history`
(benches/trim_history.py, `signoff sim benches/trim_history.toml
trim_history --corner tt --samples 3`, commit 8704b9a) measured, for each
sample, the residual at the first strobe of frames and at the strobe train
after four histories of its calibrated code: trim_search's sequence; the
code held from the operating point; 32 strobes at +400 mV first; 32 at
-400 mV first. Sample 1 (code 63): +0.320 / +0.272 mV in all four; sample 3
(code 66): +0.320 / +0.336 mV in all four: no spread that the 64 uV
brackets resolve. Sample 2 stopped with "timestep too small" in its second
history (the operating-point start). What remains seen is the difference
between a figure from a wide search and one from a narrow one
(doc/notes/trim_step_centre.md). Still open: samples with large raw
offsets, and the extracted core.
