// lagaz_sar: the SAR controller of Lagaz, which also finds the comparator's
// trim code at power-up (sequences: the architecture, sections Conversion and
// Power-up calibration).

`timescale 1ps/1ps

module lagaz_sar (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low: back to the start of calibration
    input  logic       cmp,       // 1 when v(inp) > v(inn) at the last strobe
    output logic       smp,       // bootstrapped input switches on (track)
    output logic       az,        // comparator inputs to vcm
    output logic       en,        // strobe enable: strobe = NOT clk AND en
    output logic [8:0] hi,        // P array dn, N array up
    output logic [8:0] lo,        // P array up, N array dn
    output logic [6:0] t,         // trim register: SAR bits [9:3] during
                                  // calibration, then the code found
    output logic       cal_done,
    output logic [9:0] dout,      // offset binary, b9 = 1 when v(inp) > v(inn)
    output logic       dvalid
);

    // Settling before the first trial: the vcm tap of the string, with its
    // decoupling and both top plates on it (az=1), must settle to well under
    // a trim step before the first strobe (16 cycles were too short at
    // power-up). Trial 0 starts at the WAIT-th rising edge after rst_n rises,
    // at least WAIT-1 = 47 whole cycles (2.94 us) later: at least 8 time
    // constants for tau <= 367 ns (the measured tau of the tap comes from
    // lagaz_comp's bench). A multiple of 8 keeps the trial counter simple.
    localparam int WAIT    = 48;
    localparam int TRIALS  = 7;
    localparam int CAL_END = WAIT + 8 * TRIALS;   // 104: edge that ends calibration

    logic [6:0] ccnt;      // calibration cycle count (0 .. CAL_END-1)
    logic [3:0] cyc;       // conversion cycle count
    logic [9:1] sar;       // SAR register: b9..b1 in conversion (b0 goes
                           // straight to dout), trial code in [9:3]

    // Calibration: next cycle number and its place in the trials.
    logic [6:0] ccnt_n;
    logic [6:0] m;         // cycles since the first trial began
    logic [2:0] trial;     // trial index, 0 = bit 9
    logic [2:0] tcyc;      // cycle within the trial
    assign ccnt_n = ccnt + 7'd1;
    assign m      = ccnt_n - 7'(WAIT);
    assign trial  = m[5:3];
    assign tcyc   = m[2:0];

    // SAR register at the start of a trial: the previous trial's bit kept
    // (cmp=1) or cleared (cmp=0), the new trial bit set. A higher code moves
    // the input-referred offset negative, so a positive offset keeps the bit.
    logic [9:1] sar_trial;
    always_comb begin
        sar_trial = sar;
        if (trial != 3'd0)
            sar_trial[4'd10 - 4'(trial)] = cmp;
        sar_trial[4'd9 - 4'(trial)] = 1'b1;
    end

    // Conversion: next cycle number (wraps 15 -> 0).
    logic [3:0] cyc_n;
    assign cyc_n = cyc + 4'd1;
    logic [3:0] k;         // DAC bit set in cycles 7-15: k = 15 - cycle
    assign k = 4'd15 - cyc_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ccnt     <= '0;
            cyc      <= '0;
            sar      <= 9'b1_0000_0000;  // code 64 on t during the wait
            t        <= 7'd64;
            smp      <= 1'b0;
            az       <= 1'b1;
            en       <= 1'b0;
            hi       <= '0;
            lo       <= '0;
            cal_done <= 1'b0;
            dout     <= '0;
            dvalid   <= 1'b0;
        end else if (!cal_done) begin
            // ---- power-up calibration: smp, hi, lo, dvalid stay 0 ----
            ccnt <= ccnt_n;
            if (ccnt_n == 7'(CAL_END)) begin
                // Last trial's decision on bit 3; the code goes to the trim
                // register, the SAR register is cleared (no trim bit in the
                // first word), and this edge starts cycle 0 of the first
                // conversion with dvalid=0 and dout left alone.
                t        <= {sar[9:4], cmp};
                sar      <= '0;
                cal_done <= 1'b1;
                cyc      <= 4'd0;
                az       <= 1'b1;
                en       <= 1'b0;
            end else if (ccnt_n >= 7'(WAIT)) begin
                if (tcyc == 3'd0) begin
                    sar <= sar_trial;
                    t   <= sar_trial[9:3];
                end
                az <= (tcyc != 3'd7);
                en <= (tcyc == 3'd7);
            end
        end else begin
            // ---- conversion ----
            cyc    <= cyc_n;
            dvalid <= 1'b0;
            case (cyc_n)
                4'd0: begin
                    dout   <= {sar[9:1], cmp};   // b0 decided in cycle 15
                    dvalid <= 1'b1;   // the first cycle 0 after cal_done is
                                      // the calibration branch above
                    sar    <= '0;
                    hi     <= '0;
                    lo     <= '0;
                    smp    <= 1'b0;
                    az     <= 1'b1;
                    en     <= 1'b0;
                end
                4'd1: begin
                    smp <= 1'b1;
                    az  <= 1'b0;
                end
                4'd6: begin
                    smp <= 1'b0;
                    en  <= 1'b1;
                end
                4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13, 4'd14, 4'd15: begin
                    // b(k+1) decided in the last cycle's low half
                    sar[k + 4'd1] <= cmp;
                    hi[k]         <= cmp;
                    lo[k]         <= ~cmp;
                end
                default: ;  // cycles 2-5: hold (track)
            endcase
        end
    end

endmodule
