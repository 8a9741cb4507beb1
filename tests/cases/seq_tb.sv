// Test bench of benches/compbench_seq.v without a simulator of the analog
// side: the comparator is an ideal one of offset VOS_UV - K_UV * (code - 64)
// microvolts (says 1 when x + offset > 0), read in the low half of a cycle
// with en = 1 as the bench deck's strobe is. The clock is the bench deck's
// (first rising edge at 50 ns, 62.5 ns period); the plan is plan.txt in
// the working folder, the start code start.txt. It prints the sequencer's
// lines and stops at 20 us.
`timescale 1ps/1ps
module seq_tb;
    parameter integer VOS_UV = 3300;
    parameter integer K_UV = 700;
    logic clk = 1'b0, cmp = 1'b0;
    logic [29:0] dout;
    compbench_seq dut (.din({cmp, clk}), .dout(dout));
    wire signed [19:0] x = dout[29:10];
    wire [6:0] t = dout[9:3];
    wire en = dout[1];
    initial begin
        #50000;
        forever begin
            clk = 1'b1; #31250;
            clk = 1'b0; #1000;
            if (en) cmp = (x + VOS_UV - K_UV * ($signed({1'b0, t}) - 64)) > 0;
            #30250;
        end
    end
    initial begin
        #20000000;
        $finish;
    end
endmodule
