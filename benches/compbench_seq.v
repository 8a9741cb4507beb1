// compbench_seq: bench-side sequencer for the lagaz_comp benches (trim_range,
// trim_search, trim_drift), run by ngspice's d_cosim through Icarus.
//
// It stands where the SAR controller stands in the ADC: everything changes
// on the rising edge of clk, and a decision made in the low half of a cycle
// (strobe = NOR(clk, NOT en) inside lagaz_comp) is read at the next rising
// edge. It also drives the bench's input source: a differential input x in
// microvolts and the connection of that source (conn) to the comparator.
//
// It reads its program from plan.txt in the run folder, one command a line:
//   W n                     wait n cycles, outputs held
//   A v / C v / T k         set az / conn / trim code t
//   K wait                  power-up calibration as lagaz_sar runs it:
//                           wait cycles with az=1 and code 64, then 7 trials
//                           of 8 cycles MSB first (trial bit set, az=1 for 7
//                           cycles, az=0 and en=1 in the 8th, keep the bit
//                           when cmp=1); prints "CAL code"
//   J                       the same calibration from the operating point at
//                           code 64 with az=1, which is where the wait and
//                           trial 0's seven az cycles end (nothing settles
//                           in them): trial 0's strobe in the first cycle,
//                           trials 1-6 of 8 cycles as in K
//   S id x0 s0 n p          binary search on x: n strobes, one every p
//                           cycles; x starts at x0, moves by s0, s0/2, ...
//                           (down when cmp=1); prints "DEC id k x cmp"
//   R id dx s0 n p          the same, starting from the last search's end
//                           point plus dx
//   Q idf xf sf idl xl sl n conversion frames (cycle 0 az=1; 1-5 az=0 and
//                           conn=1; the first strobe in cycle 6): search
//                           idf on the first strobe of n frames, of
//                           which the first n-1 end after it (7 cycles: az,
//                           5 tracking, the strobe, as b9 of a conversion),
//                           and search idl on the 9 strobes that follow it in
//                           the last, whole frame (b8..b0, each one clock
//                           after the one before, as in a conversion)
//   F idf xf sf idl xl sl n as Q, but the first frame starts at its cycle 1
//                           (tracking): its cycle 0 (az=1, en=0, input off)
//                           is the operating point's state
//   E                       end: prints "END"
// The start values (az=1, en=0, conn=0, x=0, and the code) are the operating
// point's: the code is read from start.txt, which the bench writes beside
// plan.txt with the code that its deck holds during the operating point.
// Every printed line starts with "SEQ " so that the bench can find it.
// Ports: one input vector and one output vector (tool notes).
`timescale 1ps/1ps

module compbench_seq (
    input  logic [1:0]  din,    // {cmp, clk}
    output logic [29:0] dout    // {x[19:0], t[6:0], conn, en, az}
);
    // clk is the bench's digital clock (the analog one is made from it by a
    // bridge with real edges). The bridge from outp passes a level between
    // its thresholds as x: only a clean 1 counts as cmp = 1.
    wire clk = (din[0] === 1'b1);
    wire cmp = (din[1] === 1'b1);

    logic               az, en, conn;
    logic [6:0]         t;
    logic signed [19:0] x;
    assign dout = {x, t, conn, en, az};
    // Start values set 1 ps into the run: a value given in the declaration
    // makes no change event, and d_cosim then passes 0 for every output
    // until the first change (seen: az and t at 0 from the operating point on).
    integer fs, start_code;
    initial begin
        #1;
        start_code = 64;
        fs = $fopen("start.txt", "r");
        if (fs == 0) $display("SEQ ERROR no start.txt");
        else begin
            if ($fscanf(fs, "%d", start_code) != 1) $display("SEQ ERROR start.txt has no code");
            $fclose(fs);
        end
        az = 1'b1; en = 1'b0; conn = 1'b0; t = 7'(start_code); x = '0;
    end

    integer fd, r, a, b, c, d, e, f, g;
    integer xlast = 0;        // where the last search ended
    reg [7:0] cmd;
    reg dec;

    // Binary search with n strobes, one every p cycles (p >= 1). Called just
    // after a rising edge; returns just after the rising edge that read the
    // last decision.
    task automatic search(input integer id, input integer x0, input integer s0,
                          input integer n, input integer p);
        integer i, step;
        begin
            x <= 20'(x0);
            step = s0;
            for (i = 0; i < n; i = i + 1) begin
                repeat (p - 1) @(posedge clk);
                en <= 1'b1;
                @(posedge clk);
                dec = cmp;
                $display("SEQ DEC %0d %0d %0d %0d", id, i, x, dec);
                x <= dec ? x - 20'(step) : x + 20'(step);
                xlast = dec ? x - step : x + step;
                step = step / 2;
                if (p > 1 || i == n - 1) en <= 1'b0;
            end
        end
    endtask

    // Conversion frames, each from the rising edge of its cycle 0. The
    // first strobe of a frame follows 6 cycles without strobes (its trim
    // nodes rested), so a frame that ends after it gives one decision of
    // search idf in 7 cycles; the 9 strobes after the first in the last
    // frame follow one another every clock, as b8..b0 do, and carry
    // search idl, one step a strobe.
    task automatic quickframes(input integer idf, input integer xf0, input integer sf0,
                               input integer idl, input integer xl0, input integer sl0,
                               input integer n, input integer from_track);
        integer i, k, xf, sf, xl, sl;
        begin
            xf = xf0; sf = sf0; xl = xl0; sl = sl0;
            for (i = 0; i < n; i = i + 1) begin
                if (i > 0 || from_track == 0) begin
                    az <= 1'b1; conn <= 1'b0; en <= 1'b0;      // cycle 0
                    @(posedge clk);                            // cycle 1: track
                end
                az <= 1'b0; conn <= 1'b1; x <= 20'(xf);
                repeat (5) @(posedge clk);                     // cycle 6: first strobe
                en <= 1'b1;
                @(posedge clk);                                // read it
                dec = cmp;
                $display("SEQ DEC %0d %0d %0d %0d", idf, i, xf, dec);
                xf = dec ? xf - sf : xf + sf;
                sf = sf / 2;
                if (i < n - 1) en <= 1'b0;                     // short frame: next cycle 0
            end
            x <= 20'(xl);                                      // cycle 7 of the last frame
            for (k = 0; k < 9; k = k + 1) begin                // strobes of cycles 7..15
                @(posedge clk);
                dec = cmp;
                $display("SEQ DEC %0d %0d %0d %0d", idl, k, xl, dec);
                xl = dec ? xl - sl : xl + sl;
                sl = sl / 2;
                x <= 20'(xl);
            end
            az <= 1'b1; conn <= 1'b0; en <= 1'b0;
        end
    endtask

    // Power-up calibration, as rtl/lagaz_sar.sv runs it.
    // rest0: az cycles of trial 0 (7 as the controller; 0 from the operating
    // point at code 64 with az=1, where they would change nothing).
    task automatic calibrate(input integer wait_cycles, input integer rest0);
        integer j;
        reg [6:0] sar;
        begin
            t <= 7'd64; az <= 1'b1; en <= 1'b0; conn <= 1'b0;
            repeat (wait_cycles) @(posedge clk);               // edge that starts trial 0
            sar = '0;
            for (j = 0; j < 7; j = j + 1) begin
                if (j > 0) sar[7 - j] = cmp;                   // previous trial's bit
                sar[6 - j] = 1'b1;                             // this trial's bit
                t <= sar; az <= 1'b1; en <= 1'b0;
                repeat (j > 0 ? 7 : rest0) @(posedge clk);     // trial cycle 7
                az <= 1'b0; en <= 1'b1;
                @(posedge clk);
            end
            sar[0] = cmp;
            t <= sar; az <= 1'b1; en <= 1'b0;
            $display("SEQ CAL %0d", sar);
        end
    endtask

    // The program loop. Written without break, case or $feof: with those, vvp
    // inside ngspice (d_cosim) aborted at start on this machine (Assertion
    // stack_vec4_.empty() in vthread cleanup).
    integer line, done;
    initial begin
        fd = $fopen("plan.txt", "r");
        if (fd == 0) $display("SEQ ERROR no plan.txt");
        @(posedge clk);
        done = (fd == 0);
        for (line = 0; line < 10000 && done == 0; line = line + 1) begin
            r = $fscanf(fd, " %c", cmd);
            if (r != 1) begin
                $display("SEQ ERROR plan ends without E");
                done = 1;
            end else if (cmd == "W") begin
                r = $fscanf(fd, "%d", a); repeat (a) @(posedge clk);
            end else if (cmd == "A") begin
                r = $fscanf(fd, "%d", a); az <= a[0];
            end else if (cmd == "C") begin
                r = $fscanf(fd, "%d", a); conn <= a[0];
            end else if (cmd == "T") begin
                r = $fscanf(fd, "%d", a); t <= 7'(a);
            end else if (cmd == "K") begin
                r = $fscanf(fd, "%d", a); calibrate(a, 7);
            end else if (cmd == "J") begin
                calibrate(0, 0);
            end else if (cmd == "S") begin
                r = $fscanf(fd, "%d %d %d %d %d", a, b, c, d, e); search(a, b, c, d, e);
            end else if (cmd == "R") begin
                r = $fscanf(fd, "%d %d %d %d %d", a, b, c, d, e); search(a, xlast + b, c, d, e);
            end else if (cmd == "Q") begin
                r = $fscanf(fd, "%d %d %d %d %d %d %d", a, b, c, d, e, f, g); quickframes(a, b, c, d, e, f, g, 0);
            end else if (cmd == "F") begin
                r = $fscanf(fd, "%d %d %d %d %d %d %d", a, b, c, d, e, f, g); quickframes(a, b, c, d, e, f, g, 1);
            end else if (cmd == "E") begin
                $display("SEQ END %0t", $time);
                done = 1;
            end else begin
                $display("SEQ ERROR bad command %c", cmd);
                done = 1;
            end
        end
        if (fd != 0) $fclose(fd);
    end
endmodule
