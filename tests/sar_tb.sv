// Self-checking bench of lagaz_sar (Icarus, -g2012) around sar_analog, the
// behavioural model of the analog side (tests/sar_analog.sv).
// Every check is counted, passed or failed:
//  - each cycle, in the middle of the cycle: no X or Z on any output;
//    calibration (design review D6): smp = hi = lo = dvalid = cal_done = 0,
//    az = 0 and en = 1 in trial cycle 7 only, t = 64 in the wait and then
//    the trial code that the decisions so far give; conversion: smp, az, en
//    as the architecture's table (section Conversion), hi/lo one-hot per
//    decided bit, dvalid in cycle 0 only and never before one whole
//    conversion, t holding the code found;
//  - every dvalid word against the input sampled in its conversion (a
//    scoreboard): within +-1 code of the ideal, exactly 0 at and beyond
//    -full scale and 1023 at and beyond +full scale;
//  - the search for raw offsets of both signs: the expected code, and a
//    residual within one trim step; clipping at 0 and 127 beyond the range;
//  - the first dvalid word after cal_done is a conversion of the input, not
//    the trim code (design review D1);
//  - rst_n low mid-calibration and mid-conversion: reset values at once,
//    then a full calibration and correct words.
// Closing line: "logic bench: checks = M, failures = N". A bench that runs
// past its own count of clock cycles prints "logic bench: timed out" and
// stops with $fatal.

`timescale 1ps/1ps

module sar_tb;
    localparam int  WAIT    = 48;                 // as in rtl/lagaz_sar.sv
    localparam int  CAL_END = WAIT + 56;          // edge that starts conversion
    localparam time TCLK    = 62500;              // 16 MHz
    localparam real LSB     = 1.8 / 1024.0;       // V
    localparam real FS      = 512.0 * LSB;        // V: the model's full scale
    localparam real KTRIM   = 0.6e-3;             // V a code, input-referred
    localparam int  MAX_CYCLES = 12000;

    logic clk = 1'b0;
    logic rst_n;          // X until the first reset: its fall resets the DUT
    logic cmp;
    logic smp, az, en, cal_done, dvalid;
    logic [8:0] hi, lo;
    logic [6:0] t;
    logic [9:0] dout;

    lagaz_sar dut (.clk, .rst_n, .cmp, .smp, .az, .en, .hi, .lo, .t,
                   .cal_done, .dout, .dvalid);
    sar_analog #(.LSB(LSB), .KTRIM(KTRIM)) ana (.clk, .smp, .az, .en, .hi,
                   .lo, .t, .cmp);

    always #(TCLK/2) clk = ~clk;

    int checks = 0, failures = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40) $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // ---------------- helpers ----------------
    function automatic logic [39:0] all_outs();
        return {smp, az, en, hi, lo, t, cal_done, dout, dvalid};
    endfunction

    // 1 when any bit is X or Z (reduction XOR is X then)
    function automatic bit unknown(input logic [39:0] v);
        return (^v) === 1'bx;
    endfunction

    function automatic int ideal_code(real v);
        int c = $floor(v / LSB) + 512;
        return (c < 0) ? 0 : (c > 1023) ? 1023 : c;
    endfunction

    // The search result with raw offset v: the largest code 1..127 that
    // still leaves a positive offset, else 0.
    function automatic int expected_trim(real v);
        int c = 0;
        for (int k = 1; k < 128; k++)
            if (v - KTRIM * (real'(k) - 63.5) > 0.0) c = k;
        return c;
    endfunction

    function automatic real residual(real v, int code);
        return v - KTRIM * (real'(code) - 63.5);
    endfunction

    // ---------------- cycle-by-cycle sequences ----------------
    int  n_edge = 0;       // rising edges since rst_n rose
    int  strobes = 0;      // en=1 cycles in the present calibration
    logic [6:0] exp_t;     // trim code that the decisions so far give
    always @(posedge clk or negedge rst_n)
        if (!rst_n) n_edge <= 0; else n_edge <= n_edge + 1;

    // Sampled at the falling edge, after the rising edge's outputs settled
    // and before the comparator's decision of this strobe (3 ns later).
    always @(negedge clk) begin
        check(!unknown(all_outs()), $sformatf("X or Z on an output: %b", all_outs()));
        if (rst_n === 1'b1) begin
            if (n_edge < CAL_END) begin
                int m, tc, j;
                m  = n_edge - WAIT;
                tc = (m >= 0) ? m % 8 : -1;
                j  = (m >= 0) ? m / 8 : -1;
                if (n_edge < WAIT) exp_t = 7'd64;
                else if (tc == 0) begin
                    // trial j's bit set; trial j-1's bit kept on cmp=1
                    if (j > 0) exp_t[7 - j] = cmp;
                    exp_t[6 - j] = 1'b1;
                    for (int b = 0; b < 6 - j; b++) exp_t[b] = 1'b0;
                end
                check(smp === 0 && hi === 0 && lo === 0 && dvalid === 0 && cal_done === 0,
                      $sformatf("calibration edge %0d: smp=%b hi=%h lo=%h dvalid=%b cal_done=%b",
                                n_edge, smp, hi, lo, dvalid, cal_done));
                check(az === (tc != 7) && en === (tc == 7),
                      $sformatf("calibration edge %0d: az=%b en=%b", n_edge, az, en));
                check(t === exp_t, $sformatf("calibration edge %0d: t=%0d, expected %0d",
                                             n_edge, t, exp_t));
                if (en === 1'b1) strobes++;
            end else begin
                int c;
                c = (n_edge - CAL_END) % 16;
                // the last trial's decision is bit 0 of the code
                if (n_edge == CAL_END) exp_t[0] = cmp;
                check(cal_done === 1'b1, "cal_done low in conversion");
                check(t === exp_t, $sformatf("conversion: t=%0d, expected %0d", t, exp_t));
                check(smp === (c >= 1 && c <= 5) && az === (c == 0) && en === (c >= 6),
                      $sformatf("cycle %0d: smp=%b az=%b en=%b", c, smp, az, en));
                check(dvalid === (c == 0 && n_edge >= CAL_END + 16),
                      $sformatf("cycle %0d: dvalid=%b", c, dvalid));
                // hi/lo: bits k >= 15-c decided (one of hi, lo), the rest 0
                for (int k = 0; k < 9; k++) begin
                    bit decided;
                    decided = (c >= 7) && (k >= 15 - c);
                    check((hi[k] | lo[k]) === decided && (hi[k] & lo[k]) === 1'b0,
                          $sformatf("cycle %0d: hi=%b lo=%b", c, hi, lo));
                end
            end
        end
    end

    // ---------------- scoreboard of the words ----------------
    real sampled[$];       // inputs held at the fall of smp, oldest first
    int  words = 0;        // dvalid words since the last reset
    always @(negedge smp) if (rst_n === 1'b1 && cal_done === 1'b1) sampled.push_back(ana.vin);
    always @(negedge rst_n) begin
        sampled.delete();
        words = 0;
    end
    always @(negedge clk) if (rst_n === 1'b1 && dvalid === 1'b1) begin
        real v;
        int  e;
        words++;
        check(sampled.size() > 0, $sformatf("word %0d with no sample behind it", dout));
        if (sampled.size() > 0) begin
            v = sampled.pop_front();
            e = ideal_code(v);
            if (v >= FS)
                check(dout == 1023, $sformatf("vin %.5f V at or beyond +full scale: code %0d, expected 1023", v, dout));
            else if (v <= -FS)
                check(dout == 0, $sformatf("vin %.5f V at or beyond -full scale: code %0d, expected 0", v, dout));
            else
                check(int'(dout) >= e - 1 && int'(dout) <= e + 1,
                      $sformatf("vin %.5f V: code %0d, ideal %0d", v, dout, e));
        end
    end

    // ---------------- sequences of the tests ----------------
    task automatic assert_reset(input string where);
        rst_n = 1'b0;
        #1000;
        // asynchronous: at once at the reset values
        check(!unknown(all_outs()), $sformatf("%s: X or Z in reset: %b", where, all_outs()));
        check(smp === 0 && az === 1 && en === 0 && hi === 0 && lo === 0 && t === 64 &&
              cal_done === 0 && dvalid === 0 && dout === 0,
              $sformatf("%s: reset values", where));
    endtask

    task automatic release_reset();
        @(negedge clk);
        #5000 rst_n = 1'b1;     // released in the low half, away from the edge
        strobes = 0;
    endtask

    task automatic await_cal_done();
        @(posedge cal_done);
        #1;
        check(n_edge == CAL_END,
              $sformatf("cal_done at edge %0d, expected %0d", n_edge, CAL_END));
        check(strobes == 7, $sformatf("%0d strobes in calibration, expected 7", strobes));
    endtask

    task automatic calibrate(input real offset, input int mode);
        ana.vos  = offset;
        ana.mode = mode;
        assert_reset("power-up");
        release_reset();
        await_cal_done();
    endtask

    task automatic check_search(input real offset);
        int e;
        e = expected_trim(offset);
        check(t == e, $sformatf("vos %.2f mV: code %0d, expected %0d", offset * 1e3, t, e));
        if (e > 0 && e < 127)
            check(residual(offset, t) > -KTRIM && residual(offset, t) <= KTRIM,
                  $sformatf("vos %.2f mV: residual %.3f mV at code %0d, over one step",
                            offset * 1e3, residual(offset, t) * 1e3, t));
    endtask

    // Wait for the next dvalid and return dout (read mid-cycle).
    task automatic next_word(output int w);
        do @(negedge clk); while (dvalid !== 1'b1);
        w = dout;
    endtask

    // One new input of `sweep` for each conversion, set while the previous
    // one is held; then wait until every sampled input's word is out. (The
    // queue is the module's: Icarus 13 crashes on a queue as a task's input.)
    real sweep[$];
    task automatic convert_each();
        foreach (sweep[i]) begin
            @(posedge smp);
            ana.vin = sweep[i];
        end
        @(negedge smp);
        do @(negedge clk); while (sampled.size() != 0 || dvalid !== 1'b0);
    endtask

    int  w;
    real offs[] = '{20e-3, -20e-3, 3.1e-3, -0.2e-3, 0.29e-3, 36e-3, -36e-3, 60e-3, -60e-3};
    initial begin
        // calibration: raw offsets of both signs, within and beyond the range
        foreach (offs[i]) begin
            calibrate(offs[i], 0);
            check_search(offs[i]);
        end
        check(expected_trim(60e-3) == 127 && expected_trim(-60e-3) == 0,
              "bench: the clip cases reach the ends");
        calibrate(0.0, 1);
        check(t == 127, $sformatf("cmp held at 1: code %0d, expected 127", t));
        calibrate(0.0, 2);
        check(t == 0, $sformatf("cmp held at 0: code %0d, expected 0", t));

        // D1: the first word after cal_done converts the input. With +4 mV
        // the code is 70 (word 560 if the trim code leaked); -0.79 V reads 62.
        ana.vin = -0.79;
        calibrate(4e-3, 0);
        check_search(4e-3);
        next_word(w);
        check(w == ideal_code(-0.79),
              $sformatf("first word %0d, expected %0d (trim code %0d)", w, ideal_code(-0.79), t));
        check(n_edge == CAL_END + 16, "first dvalid one conversion after cal_done");
        check(words == 1, $sformatf("%0d words by the first dvalid", words));

        // the whole range: ends, beyond them, and a sweep that does not
        // fall on the transitions (step 0.01503 V = 8.55 LSB)
        sweep = '{-1.2, -1.0, -FS, -FS + 0.5 * LSB, FS - 0.5 * LSB, FS, 1.0, 1.2, 0.0};
        for (int i = 0; i <= 120; i++) sweep.push_back(-0.902 + 0.01503 * i);
        convert_each();
        check(words == 1 + sweep.size(),
              $sformatf("%0d words, expected %0d", words, 1 + sweep.size()));

        // rst_n low mid-calibration (trial 3, cycle 4): calibration again
        ana.vin = 0.3;
        ana.vos = -11e-3;
        assert_reset("restart");
        release_reset();
        wait (n_edge == WAIT + 8 * 3 + 4);
        @(negedge clk);
        #8000 assert_reset("mid-calibration");
        check(n_edge == 0, "mid-calibration: edge count restarts");
        #300000;
        release_reset();
        await_cal_done();
        check_search(-11e-3);
        next_word(w);
        check(w >= ideal_code(0.3) - 1 && w <= ideal_code(0.3) + 1,
              $sformatf("after the mid-calibration reset: code %0d, expected %0d", w, ideal_code(0.3)));

        // rst_n low mid-conversion (cycle 9): calibration again
        ana.vin = 100.5 * LSB;
        wait (n_edge > CAL_END && ((n_edge - CAL_END) % 16) == 9);
        @(negedge clk);
        #10000 assert_reset("mid-conversion");
        #200000;
        ana.vos = 7e-3;
        release_reset();
        await_cal_done();
        check_search(7e-3);
        next_word(w);
        check(w == ideal_code(ana.vin),
              $sformatf("after the mid-conversion reset: code %0d, expected %0d", w, ideal_code(ana.vin)));

        $display("logic bench: checks = %0d, failures = %0d", checks, failures);
        $finish;
    end

    // bounded by a count of clock cycles, not by wall time
    initial begin
        repeat (MAX_CYCLES) @(posedge clk);
        $display("logic bench: timed out after %0d cycles (checks = %0d, failures = %0d)",
                 MAX_CYCLES, checks, failures);
        $fatal(1, "sar_tb timed out");
    end
endmodule
