# lagaz_sar: power over its budget

Seen: the flow bench puts the routed controller at 89.6 uW at the typical
Liberty corner (1p20V 25C) with the activity of 64 conversions of a
+-0.85 V sine (internal 72.8, switching 16.7, leakage 0.12 uW), against the
architecture's budget of 50 uW (Budgets, power) and design review D11's
estimate of 22 uW before the clock tree.
Cause: all 60 flops (sg13g2_dfrbpq_1) are clocked at 16 MHz in every
cycle, enabled or not: sequential cells 57.6 uW, about 0.85 to 1.0 uW a
flop even for the calibration counter, which holds still while converting
(OpenSTA: 53 to 64 fJ a cycle for each idle flop);
the clock tree 19.1 uW; logic 13.0 uW. Registers that move once a sample
(dout, 10 bits) or once at power-up (ccnt and t, 14 bits) cost as much as
the SAR register.
Fix: not made. The platform lists the kit's clock-gating cells
(sg13g2_lgcp_1, sg13g2_slgcp_1) as dont_use, so the stock flow maps no
gated clock; gating dout, t and the calibration counter would save about
24 flops' clock power (some 22 uW) and the tree beneath them. The total,
17 uW of transistors (adc.power_uw) plus 89.6 uW, stays under the
specification's 250 uW.
