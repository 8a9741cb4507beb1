// lagaz_sar_cosim: lagaz_sar behind ports that ngspice's d_cosim (Icarus,
// ivlng) maps bit for bit. Simulation only; not synthesised.
//
// ivlng takes the top module's ports in declaration order, inputs first
// then outputs, each vector MSB first, so the d_cosim instance's node lists
// read in the same order as the concatenations below (and as the pins of
// rtl/lagaz_sar.spice):
//   inputs  [clk rst_n cmp]
//   outputs [smp az en hi[8]..hi[0] lo[8]..lo[0] t[6]..t[0] cal_done
//            dout[9]..dout[0] dvalid]
// One input vector; the outputs are two vectors because ivlng passes each
// port as one 32-bit VPI word: a port wider than 32 bits hangs ngspice 45
// (seen here with a 33-bit port; doc/notes/sar_cosim_wide_port.md).
// The timescale sets ivlng's tick: 1 ps, so SPICE-time edges are not
// rounded to a coarse unit.

`timescale 1ps/1ps

module lagaz_sar_cosim (
    input  wire [2:0]  din,     // {clk, rst_n, cmp}
    output wire [20:0] ctl_v,   // {smp, az, en, hi[8:0], lo[8:0]}
    output wire [18:0] dat_v    // {t[6:0], cal_done, dout[9:0], dvalid}
);
    wire       smp, az, en, cal_done, dvalid;
    wire [8:0] hi, lo;
    wire [6:0] t;
    wire [9:0] dout;

    lagaz_sar u_sar (
        .clk(din[2]), .rst_n(din[1]), .cmp(din[0]),
        .smp(smp), .az(az), .en(en), .hi(hi), .lo(lo), .t(t),
        .cal_done(cal_done), .dout(dout), .dvalid(dvalid)
    );

    assign ctl_v = {smp, az, en, hi, lo};
    assign dat_v = {t, cal_done, dout, dvalid};
endmodule
