// ============================================================================
// vref_sar_cosim.sv    vref_sar with one vector each way for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// The shim maps the first node of each d_cosim port list to the most
// significant bit, so the node lists follow the concatenations below.
module vref_sar_cosim (
  input  wire [3:0]  in,
  output wire [18:0] out
);

  vref_sar sar (
    .clk    (in[0]),
    .rst_n  (in[1]),
    .cmp    (in[2]),
    .ready  (in[3]),
    .code   (out[5:0]),
    .cal    (out[6]),
    .irst   (out[7]),
    .strobe (out[8]),
    .sel    (out[17:9]),
    .done   (out[18])
  );

endmodule
