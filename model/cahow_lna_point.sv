// cahow-front LNA model at one input level

`include "cahow_lna_codes.svh"

`timescale 1ns / 1ps

// Every parameter defaults to a value that fails the checks below. Icarus reports a
// garbled -P value and still builds with the default, so a default must never pass.
module cahow_lna_point #(
  parameter real GAIN_DB = 0.0 / 0.0,
  parameter real PHASE_DEG = 0.0 / 0.0,
  parameter real NF_DB = 0.0 / 0.0,
  parameter real C3 = 0.0 / 0.0,
  parameter real WAKE_NS = 0.0 / 0.0,
  parameter real PIN_DBM = 0.0 / 0.0,
  parameter integer SAMPLES = 0,
  parameter integer SEED = 0
);

  localparam real R = 50.0;
  localparam real AMPLITUDE = $sqrt(2.0 * R * 1e-3 * 10.0 ** (PIN_DBM / 10.0));
  localparam integer SETTLE_CYCLES = 4;
  localparam real PERIOD_NS = 5.0;

  import cahow_lna_codes::DEFAULT_CODE;

  // The figures replace the default code's, so the amplifier wakes at that code.
  logic clk = 1'b0;
  logic pd = 1'b1;
  logic [2:0] t = 3'(DEFAULT_CODE);
  real rfin_i = AMPLITUDE;
  real rfin_q = 0.0;
  real rfout_i, rfout_q;
  real power_sum = 0.0;
  real pout_w;

  cahow_lna #(
    .GAIN_DB(GAIN_DB),
    .PHASE_DEG(PHASE_DEG),
    .NF_DB(NF_DB),
    .C3(C3),
    .WAKE_NS(WAKE_NS),
    .SAMPLE_RATE_HZ(1e9 / PERIOD_NS),
    .SEED(SEED)
  ) dut (
    .clk(clk),
    .pd(pd),
    .t(t),
    .rfin_i(rfin_i),
    .rfin_q(rfin_q),
    .rfout_i(rfout_i),
    .rfout_q(rfout_q)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  initial begin
    // check the parameters
    if (GAIN_DB != GAIN_DB) $fatal(1, "cahow_lna_point: GAIN_DB is not set");
    if (PHASE_DEG != PHASE_DEG) $fatal(1, "cahow_lna_point: PHASE_DEG is not set");
    if (NF_DB != NF_DB) $fatal(1, "cahow_lna_point: NF_DB is not set");
    if (C3 != C3) $fatal(1, "cahow_lna_point: C3 is not set");
    if (WAKE_NS != WAKE_NS) $fatal(1, "cahow_lna_point: WAKE_NS is not set");
    if (PIN_DBM != PIN_DBM) $fatal(1, "cahow_lna_point: PIN_DBM is not set");
    if (SAMPLES < 1) $fatal(1, "cahow_lna_point: SAMPLES = %0d, must be at least 1", SAMPLES);
    if (SEED < 1) $fatal(1, "cahow_lna_point: SEED = %0d, must be at least 1", SEED);

    // power up after a few cycles and wait out the wake
    repeat (SETTLE_CYCLES) @(negedge clk);
    pd = 1'b0;
    repeat ($rtoi($ceil(WAKE_NS / PERIOD_NS))) @(negedge clk);

    // average the load power over awake samples
    repeat (SAMPLES) begin
      @(negedge clk);
      power_sum += (rfout_i * rfout_i + rfout_q * rfout_q) / (2.0 * R);
    end
    pout_w = power_sum / SAMPLES;

    if (!(pout_w > 0.0 && pout_w - pout_w == 0.0))
      $fatal(1, "cahow_lna_point: output power %g W is not positive and finite", pout_w);
    $display("pout_dbm = %.6f", 10.0 * $log10(pout_w / 1e-3));
    $finish(0);
  end

endmodule
