// sar_activity_tb: switching activity of lagaz_sar in use, for its power
// (design review D11). Drives the routed gate-level netlist (with the
// kit's cell models) or the RTL, around sar_analog (tests/sar_analog.sv):
// a power-up calibration with +5 mV of raw offset, then conversions of a
// near-full-scale sine (+-0.85 V, 29 periods in 64 samples, so every code
// bit moves). The VCD holds the conversions only, from the first dvalid
// after cal_done over CONVERSIONS whole conversions (16 clocks each): the
// controller converts continuously in use and calibrates once at power-up.
// Closing line "activity: done, N conversions"; $fatal past its cycle count.

`timescale 1ps/1ps

module sar_activity_tb;
    localparam time TCLK        = 62500;          // 16 MHz
    localparam int  CONVERSIONS = 64;
    localparam int  MAX_CYCLES  = 200 + 16 * (CONVERSIONS + 4);

    logic clk = 1'b0;
    logic rst_n;
    logic cmp;
    logic smp, az, en, cal_done, dvalid;
    logic [8:0] hi, lo;
    logic [6:0] t;
    logic [9:0] dout;

    lagaz_sar dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .smp(smp), .az(az),
                   .en(en), .hi(hi), .lo(lo), .t(t), .cal_done(cal_done),
                   .dout(dout), .dvalid(dvalid));
    sar_analog ana (.clk, .smp, .az, .en, .hi, .lo, .t, .cmp);

    always #(TCLK/2) clk = ~clk;

    int n = 0;
    always @(posedge smp) begin
        ana.vin = 0.85 * $sin(2.0 * 3.14159265358979 * 29.0 * n / 64.0);
        n++;
    end

    initial begin
        ana.vos = 5e-3;
        #10000 rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        @(posedge cal_done);
        @(posedge dvalid);
        @(posedge clk);                    // the start of a conversion's cycle 1
        $dumpfile("activity.vcd");
        $dumpvars(0, sar_activity_tb.dut);
        repeat (16 * CONVERSIONS) @(posedge clk);
        $dumpflush;
        $display("activity: done, %0d conversions", CONVERSIONS);
        $finish;
    end

    initial begin
        repeat (MAX_CYCLES) @(posedge clk);
        $fatal(1, "activity: timed out after %0d cycles", MAX_CYCLES);
    end
endmodule
