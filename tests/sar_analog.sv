// sar_analog: behavioural model of Lagaz's analog side around lagaz_sar,
// for the controller's Icarus benches (simulation only).
//   top plates: held differential vheld = vin at the fall of smp, 0 while
//     az=1 (both plates at vcm);
//   DAC: each set hi[k] lowers the differential by 2^k LSB, each lo[k]
//     raises it by 2^k LSB (the architecture, section Conversion);
//   comparator: strobe = NOT clk AND en, decision 3 ns after the strobe,
//     held until the next strobe (SR latch):
//     cmp = vheld - dac + vos - ktrim*(t - 63.5) > 0,
//   so a higher trim code moves the input-referred offset negative.
// vin (V, differential), vos (V, raw offset) and mode are set from the
// bench by hierarchical name; mode 1 holds cmp at 1, mode 2 at 0.

`timescale 1ps/1ps

module sar_analog #(
    parameter real LSB   = 1.8 / 1024.0,   // V: 2 x 0.9 V over 1024 codes
    parameter real KTRIM = 0.6e-3          // V a trim code, input-referred
) (
    input  logic       clk,
    input  logic       smp,
    input  logic       az,
    input  logic       en,
    input  logic [8:0] hi,
    input  logic [8:0] lo,
    input  logic [6:0] t,
    output logic       cmp
);
    real vin   = 0.0;
    real vos   = 0.0;
    real vheld = 0.0;
    int  mode  = 0;

    initial cmp = 1'b0;

    always @(negedge smp) vheld = vin;
    always @(posedge az)  vheld = 0.0;

    function automatic real dac();
        real d = 0.0;
        for (int k = 0; k < 9; k++)
            d += (real'(hi[k]) - real'(lo[k])) * real'(1 << k) * LSB;
        return d;
    endfunction

    // differential at the comparator's inputs, offset and trim included
    function automatic real vdiff();
        return vheld - dac() + vos - KTRIM * (real'(t) - 63.5);
    endfunction

    always @(negedge clk) if (en === 1'b1) begin
        #3000;
        case (mode)
            1: cmp = 1'b1;
            2: cmp = 1'b0;
            default: cmp = vdiff() > 0.0;
        endcase
    end
endmodule
