// Controller shell for co-simulation

`timescale 1ns / 1ps

// Split the outputs into ports of at most 32 bits
// The Icarus shim of d_cosim reads every port as one 32-bit word.
module controller_shell (
    input  wire        CLK,
    input  wire        RST_N,
    input  wire        POL,
    input  wire        DEC,
    input  wire [2:0]  GEAR,
    output wire [13:0] E1,
    output wire [13:0] E2,
    output wire [9:0]  STATUS
);

    wire       fire, band_up, band_dn, cmp_clk, ret_n, ret_p, dir;
    wire [2:0] ratio;

    controller core (
        .CLK(CLK), .RST_N(RST_N), .POL(POL), .DEC(DEC), .GEAR(GEAR),
        .E1(E1), .E2(E2), .FIRE(fire), .BAND_UP(band_up), .BAND_DN(band_dn), .CMP_CLK(cmp_clk),
        .RET_N(ret_n), .RET_P(ret_p), .RATIO(ratio), .DIR(dir)
    );

    assign STATUS = {fire, band_up, band_dn, cmp_clk, ret_n, ret_p, ratio, dir};

endmodule
