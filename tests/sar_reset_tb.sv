// Reset test of lagaz_sar (Icarus, -g2012): from power-up, where every
// register is X, no output may be X or Z
//   - while rst_n is low (1 ns after it falls, and at each clock edge of a
//     reset held over four edges),
//   - after rst_n rises, before the first clock edge,
//   - after each of the first eight rising edges.
// cmp comes from the comparator's SR latch, which is at 0 or 1 at power-up,
// never X: it is held at 0. Prints "reset_unknown = K", the number of the
// 40 output bits that were X or Z at one of these times or more, then the
// closing line "reset test: done".

`timescale 1ps/1ps

module sar_reset_tb;
    localparam time TCLK = 62500;                 // 16 MHz

    logic clk = 1'b0;
    logic rst_n;          // X until its fall resets the DUT
    logic cmp = 1'b0;
    logic smp, az, en, cal_done, dvalid;
    logic [8:0] hi, lo;
    logic [6:0] t;
    logic [9:0] dout;

    lagaz_sar dut (.clk, .rst_n, .cmp, .smp, .az, .en, .hi, .lo, .t,
                   .cal_done, .dout, .dvalid);

    always #(TCLK/2) clk = ~clk;

    localparam int N = 40;
    logic [N-1:0] bad = '0;    // output bits seen X or Z
    int looks = 0;

    task automatic look(input string when);
        logic [N-1:0] v;
        v = {smp, az, en, hi, lo, t, cal_done, dout, dvalid};
        looks++;
        for (int i = 0; i < N; i++)
            if (v[i] === 1'bx || v[i] === 1'bz) begin
                if (!bad[i]) $display("X or Z %s: output bit %0d of {smp az en hi lo t cal_done dout dvalid}", when, N - 1 - i);
                bad[i] = 1'b1;
            end
    endtask

    int k;
    initial begin
        #10000 rst_n = 1'b0;
        #1000 look("1 ns after rst_n fell");
        repeat (4) begin
            @(posedge clk) #1000 look("at a rising edge in reset");
        end
        @(negedge clk) #5000 rst_n = 1'b1;
        #1000 look("after rst_n rose, before the first edge");
        for (k = 1; k <= 8; k++) begin
            @(posedge clk) #1000 look($sformatf("after edge %0d", k));
        end
        $display("reset test: %0d looks", looks);
        $display("reset_unknown = %0d", $countones(bad));
        $display("reset test: done");
        $finish;
    end
endmodule
