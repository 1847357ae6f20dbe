// cahow_ctrl for the wake bench

`timescale 1ns / 1ps

// d_cosim with Icarus maps one input vector and one output vector, each bit in
// order from the most significant, so the control's ports are packed here.
module cahow_ctrl_wake (
  input  logic [5:0] in,  // clk, rst_n, en, trim[2:0]
  output logic [5:0] out  // pd, pre, t[2:0], rdy
);

  cahow_ctrl ctrl (
    .clk(in[5]),
    .rst_n(in[4]),
    .en(in[3]),
    .trim(in[2:0]),
    .pd(out[5]),
    .pre(out[4]),
    .t(out[3:1]),
    .rdy(out[0])
  );

endmodule
