# The sampling switch's fit lost digits on its slope term

Seen: tests/test_model.py fitted a held value made from known terms
(a0 + a1 u + a2 u^2 + a3 u^3 + tau du/dt, 32 samples of a 468.75 kHz sine)
and read a residual of 1.8e-11 V where the data hold none.

Cause: the least-squares basis had columns of about 1 (u) and about 1.3e6
(du/dt in V/s); numpy's lstsq cut the small singular values and the slope
term's coefficient lost digits.

Fix: each column is scaled to its largest magnitude before the solve and the
coefficients scaled back (benches/modelbench.py, boot_fit); the test then
recovers every term to 1e-6 and leaves no residual.

The fit's residual on the transistor runs is not zero: 51.6 uV rms at tt,
124.1 at ss_cold, 100.8 at ss_hot, 31.5 at ff_hot (`signoff sim` runs of the
model bench), against 5 uV at tt when the run has one cycle of the sine in
its 32 samples (31 kHz; a run before the az switch was added to the deck).
What the near-Nyquist run has beyond the five terms (for instance an error
in the product of value and slope) is not in the model; 124 uV is 0.07 LSB
on one side.
