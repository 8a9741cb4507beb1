// Self-checking bench of lagaz_sar (Icarus, -g2012) around a behavioural
// model of the analog side:
//   top plates: held differential vheld = vin at the fall of smp, 0 while
//     az=1 (both plates at vcm);
//   DAC: each set hi[k] lowers the differential by 2^k LSB, each lo[k]
//     raises it by 2^k LSB;
//   comparator: strobe = NOT clk AND en, decision 3 ns after the strobe,
//     held until the next strobe (SR latch):
//     cmp = vheld - dac + vos - ktrim*(t - 63.5) > 0.
// Checks: no X or Z on any output after reset; the cycle-by-cycle
// sequences of calibration (smp=hi=lo=dvalid=cal_done=0, az/en pattern,
// t=64 in the wait) and conversion (smp/az/en per cycle, hi/lo, dvalid
// only in cycle 0); the search code for offsets of both signs and its clip
// at 0 and 127; the first dvalid word after cal_done is a conversion of
// the input, not the trim code (review D1); codes for several inputs;
// rst_n low mid-conversion returns to calibration at once.
// Closing line: "N passed, M failed"; exits 1 on any failure.

`timescale 1ps/1ps

module sar_tb;
    localparam int  WAIT    = 48;                 // as in rtl/lagaz_sar.sv
    localparam int  CAL_END = WAIT + 56;          // edge that starts conversion
    localparam time TCLK    = 62500;              // 16 MHz
    localparam real LSB     = 1.8 / 1024.0;       // V
    localparam real KTRIM   = 0.6e-3;             // V per code, input-referred

    logic clk = 1'b0, cmp = 1'b0;
    logic rst_n;          // X until the first reset: its fall resets the DUT
    logic smp, az, en, cal_done, dvalid;
    logic [8:0] hi, lo;
    logic [6:0] t;
    logic [9:0] dout;

    lagaz_sar dut (.clk, .rst_n, .cmp, .smp, .az, .en, .hi, .lo, .t,
                   .cal_done, .dout, .dvalid);

    always #(TCLK/2) clk = ~clk;

    int passed = 0, failed = 0;
    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // ---------------- analog side ----------------
    real vin  = 0.0;      // differential input, V
    real vos  = 0.0;      // comparator offset, V (positive: cmp tends to 1)
    real vheld = 0.0;
    int  cmp_mode = 0;    // 0 model, 1 stuck at 1, 2 stuck at 0

    always @(negedge smp) vheld = vin;
    always @(posedge az)  vheld = 0.0;

    function automatic real dac();
        real d = 0.0;
        for (int k = 0; k < 9; k++)
            d += (real'(hi[k]) - real'(lo[k])) * real'(1 << k) * LSB;
        return d;
    endfunction

    always @(negedge clk) if (en === 1'b1) begin
        #3000;
        case (cmp_mode)
            1: cmp = 1'b1;
            2: cmp = 1'b0;
            default: cmp = (vheld - dac() + vos - KTRIM * (real'(t) - 63.5)) > 0.0;
        endcase
    end

    // ---------------- expected sequences ----------------
    int  n_edge = 0;       // rising edges since rst_n rose
    int  strobes = 0;      // strobes (en=1 cycles) in the present calibration
    always @(posedge clk or negedge rst_n)
        if (!rst_n) n_edge <= 0; else n_edge <= n_edge + 1;

    // Sampled in the middle of each cycle (falling edge), after the
    // outputs of the rising edge have settled.
    always @(negedge clk) begin
        if (unknown(all_outs())) check(0, $sformatf("X or Z on an output: %b", all_outs()));
        if (rst_n === 1'b1) begin
            if (n_edge < CAL_END) begin
                // calibration (review D6)
                int m, tc;
                m  = n_edge - WAIT;
                tc = (m >= 0) ? m % 8 : -1;
                if (!(smp == 0 && hi == 0 && lo == 0 && dvalid == 0 && cal_done == 0))
                    check(0, $sformatf("calibration edge %0d: smp=%b hi=%h lo=%h dvalid=%b cal_done=%b",
                                       n_edge, smp, hi, lo, dvalid, cal_done));
                if (az !== (tc != 7) || en !== (tc == 7))
                    check(0, $sformatf("calibration edge %0d: az=%b en=%b", n_edge, az, en));
                if (n_edge < WAIT && t != 7'd64)
                    check(0, $sformatf("wait: t=%0d, not 64", t));
                if (en) strobes++;
            end else begin
                int c;
                c = (n_edge - CAL_END) % 16;
                if (cal_done !== 1'b1) check(0, "cal_done low in conversion");
                if (smp !== (c >= 1 && c <= 5) || az !== (c == 0) || en !== (c >= 6))
                    check(0, $sformatf("cycle %0d: smp=%b az=%b en=%b", c, smp, az, en));
                if (dvalid !== (c == 0 && n_edge >= CAL_END + 16))
                    check(0, $sformatf("cycle %0d: dvalid=%b", c, dvalid));
                // hi/lo: bits k >= 15-c decided (one of hi, lo), the rest 0
                for (int k = 0; k < 9; k++) begin
                    bit decided;
                    decided = (c >= 7) && (k >= 15 - c);
                    if ((hi[k] | lo[k]) !== decided || (hi[k] & lo[k]))
                        check(0, $sformatf("cycle %0d: hi=%b lo=%b", c, hi, lo));
                end
            end
        end
    end

    // ---------------- helpers ----------------
    // 1 when any bit is X or Z (reduction XOR is X then)
    function automatic bit unknown(input logic [39:0] v);
        return (^v) === 1'bx;
    endfunction

    function automatic logic [39:0] all_outs();
        return {smp, az, en, hi, lo, t, cal_done, dout, dvalid};
    endfunction

    function automatic int expected_code(real v);
        int c = $floor(v / LSB) + 512;
        return (c < 0) ? 0 : (c > 1023) ? 1023 : c;
    endfunction

    // The search result with offset vos: the largest code 1..127 that still
    // leaves a positive offset, else 0.
    function automatic int expected_trim(real v);
        int c = 0;
        for (int k = 1; k < 128; k++)
            if (v - KTRIM * (real'(k) - 63.5) > 0.0) c = k;
        return c;
    endfunction

    task automatic reset_and_calibrate(input real offset, input int mode);
        vos = offset;
        cmp_mode = mode;
        rst_n = 1'b0;
        #1000;
        // during reset: outputs at once at their reset values
        check(!unknown(all_outs()), $sformatf("X or Z during reset: %b", all_outs()));
        check(smp == 0 && az == 1 && en == 0 && hi == 0 && lo == 0 && t == 64 &&
              cal_done == 0 && dvalid == 0, "reset values");
        @(negedge clk);
        #5000 rst_n = 1'b1;     // released in the low half, away from the edge
        strobes = 0;
        @(posedge cal_done);
        #1;
        check(n_edge == CAL_END,
              $sformatf("cal_done at edge %0d, expected %0d", n_edge, CAL_END));
        check(strobes == 7, $sformatf("%0d strobes in calibration, expected 7", strobes));
    endtask

    // Wait for the next dvalid and return dout (read mid-cycle).
    task automatic next_word(output int w);
        do @(negedge clk); while (dvalid !== 1'b1);
        w = dout;
    endtask

    // ---------------- the tests ----------------
    int w;
    real offs[6] = '{20e-3, -20e-3, 3.1e-3, -0.2e-3, 60e-3, -60e-3};
    real vins[9] = '{-0.79, -1.0, -511.5 * LSB, -0.5 * LSB, 0.5 * LSB,
                     137.5 * LSB, 300.5 * LSB, 511.5 * LSB, 1.0};
    initial begin

        // calibration: offsets of both signs, and clipping at both ends
        foreach (offs[i]) begin
            reset_and_calibrate(offs[i], 0);
            check(t == expected_trim(offs[i]),
                  $sformatf("vos %.1f mV: code %0d, expected %0d",
                            offs[i] * 1e3, t, expected_trim(offs[i])));
        end
        check(expected_trim(60e-3) == 127 && expected_trim(-60e-3) == 0,
              "bench: clip cases reach the ends");
        reset_and_calibrate(0.0, 1);
        check(t == 127, $sformatf("cmp held 1: code %0d, expected 127", t));
        reset_and_calibrate(0.0, 2);
        check(t == 0, $sformatf("cmp held 0: code %0d, expected 0", t));

        // first word after cal_done is a conversion of the input (D1):
        // +4 mV offset gives code 70; -0.79 V must read about 62, not 560.
        vin = -0.79;
        reset_and_calibrate(4e-3, 0);
        check(t == expected_trim(4e-3), "trim at +4 mV");
        next_word(w);
        check(w == expected_code(-0.79),
              $sformatf("first word %0d, expected %0d (trim code %0d)", w,
                        expected_code(-0.79), t));
        check(n_edge == CAL_END + 16, "first dvalid one conversion after cal_done");

        // conversions at several inputs; the input changes while the word
        // of the previous sample is pending, so each word is read one
        // conversion later
        foreach (vins[i]) begin
            vin = vins[i];
            next_word(w);          // sample of the previous input
            next_word(w);
            check(w == expected_code(vins[i]),
                  $sformatf("vin %.5f V: code %0d, expected %0d", vins[i], w,
                            expected_code(vins[i])));
        end

        // rst_n low mid-conversion returns to calibration at once
        vin = 100.5 * LSB;
        wait (n_edge > CAL_END && ((n_edge - CAL_END) % 16) == 9);
        @(negedge clk);
        #10000 rst_n = 1'b0;
        #1000;
        check(cal_done == 0 && smp == 0 && az == 1 && en == 0 && hi == 0 &&
              lo == 0 && dvalid == 0 && t == 64, "rst_n low mid-conversion: reset values");
        #200000;
        reset_and_calibrate(-7e-3, 0);
        check(t == expected_trim(-7e-3), "trim after mid-conversion reset");
        next_word(w);
        check(w == expected_code(vin),
              $sformatf("after reset: code %0d, expected %0d", w, expected_code(vin)));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "sar_tb failed");
        $finish;
    end

    // bounded by a count of clock cycles, not by wall time
    initial begin
        repeat (5000) @(posedge clk);
        $display("FAIL: bench did not finish in 5000 cycles");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "sar_tb timed out");
    end
endmodule
