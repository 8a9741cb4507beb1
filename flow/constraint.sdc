# lagaz_sar: timing constraints (the architecture, section Conversion).
current_design lagaz_sar

# 16 MHz: 16 clocks a sample at 1 MS/s.
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.3 [get_clocks clk]

# 5 % on-chip variation, early paths faster and late paths slower.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# In the macro the clock comes through a kit sg13g2_buf_4, cmp through a
# sg13g2_buf_1 behind the comparator's SR latch.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp rst_n}]

# cmp: the comparator strobes on the falling edge (half a period after the
# rising one) and decides within the decision-time limit, 20 ns, plus 1 ns
# for its buffer; the latch holds the last decision until the next strobe,
# so cmp never moves before the falling edge. The logic that captures cmp
# keeps only what is left of the low half: 62.5 - 52.25 = 10.25 ns.
set_input_delay -max [expr {$clk_period / 2.0 + 20.0 + 1.0}] -clock clk [get_ports cmp]
set_input_delay -min [expr {$clk_period / 2.0}] -clock clk [get_ports cmp]
# rst_n: asynchronous assert, released by the macro's supply monitor or the
# chip's logic, given a fifth of the period.
set_input_delay [expr {$clk_period * 0.2}] -clock clk [get_ports rst_n]

# Outputs: every output feeds a kit buffer (sg13g2_buf_1 or _2, 2.1 to 2.5 fF)
# in front of an analog block, with about 10 fF of wire. hi and lo start
# the DAC's settling, which has the high half (31 ns) from the buffer's
# input; t, smp, az and en have as long or longer. The controller must have
# its outputs at the buffers within 3 ns of the rising edge.
set_load 0.012 [all_outputs]
set_output_delay [expr {$clk_period - 3.0}] -clock clk [all_outputs]
