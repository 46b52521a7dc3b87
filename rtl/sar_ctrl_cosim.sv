// =============================================================================
// sar_ctrl_cosim.sv  sar_ctrl on one vector pair for d_cosim
// =============================================================================

`timescale 1ns / 1ps

// The ivlng shim hangs on a port wider than 32 bits, so the outputs take
// two vectors. Ports fill the bracket lists in declaration order, and the
// first node of each port is its most significant bit.
//
//   bracket position  vector bit       signal
//   in   0..2         in_bus[2:0]      clk, pd, cmp_p
//   out  0            out_bus[21]      track
//   out  1            out_bus[20]      cmpclk
//   out  2..11        out_bus[19:10]   dp[9] .. dp[0]
//   out  12..21       out_bus[9:0]     dn[9] .. dn[0]
//   out  22..31       code_bus[10:1]   dout[9] .. dout[0]
//   out  32           code_bus[0]      valid

module sar_ctrl_cosim (
    input  logic [2:0]  in_bus,
    output logic [21:0] out_bus,
    output logic [10:0] code_bus
);

    sar_ctrl core (
        .clk    (in_bus[2]),
        .pd     (in_bus[1]),
        .cmp_p  (in_bus[0]),
        .track  (out_bus[21]),
        .cmpclk (out_bus[20]),
        .dp     (out_bus[19:10]),
        .dn     (out_bus[9:0]),
        .dout   (code_bus[10:1]),
        .valid  (code_bus[0])
    );

endmodule
