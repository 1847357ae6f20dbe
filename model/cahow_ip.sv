// cahow-front IP model, control logic and amplifier

`timescale 1ns / 1ps

// The logic is the real rtl/cahow_ctrl.sv, so rdy is its own. PRE has no port on the amplifier
// model, because the precharge is part of the fitted wake.
module cahow_ip #(
  parameter real GAIN_DB = 0.0 / 0.0,
  parameter real PHASE_DEG = 0.0 / 0.0,
  parameter real NF_DB = 0.0 / 0.0,
  parameter real C3 = 0.0 / 0.0,
  parameter real WAKE_NS = 0.0 / 0.0,
  parameter real SAMPLE_RATE_HZ = 200e6,
  parameter integer SEED = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [2:0] trim,
  output logic       rdy,
  input  logic       sample_clk,
  input  real        rfin_i,
  input  real        rfin_q,
  output real        rfout_i,
  output real        rfout_q
);

  logic pd;
  logic pre;
  logic [2:0] t;

  cahow_ctrl ctrl (
    .clk(clk),
    .rst_n(rst_n),
    .en(en),
    .trim(trim),
    .pd(pd),
    .pre(pre),
    .t(t),
    .rdy(rdy)
  );

  cahow_lna #(
    .GAIN_DB(GAIN_DB),
    .PHASE_DEG(PHASE_DEG),
    .NF_DB(NF_DB),
    .C3(C3),
    .WAKE_NS(WAKE_NS),
    .SAMPLE_RATE_HZ(SAMPLE_RATE_HZ),
    .SEED(SEED)
  ) lna (
    .clk(sample_clk),
    .pd(pd),
    .t(t),
    .rfin_i(rfin_i),
    .rfin_q(rfin_q),
    .rfout_i(rfout_i),
    .rfout_q(rfout_q)
  );

endmodule
