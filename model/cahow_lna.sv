// cahow-front LNA, complex-baseband model
//
// Waves are complex envelopes in peak volts on 50 ohm, so a wave x carries
// |x|^2 / 100 W. The output is registered on the rising edge of clk.

`timescale 1ns / 1ps

module cahow_lna #(
  parameter real GAIN_DB = 13.5,
  parameter real PHASE_DEG = 0.0,
  parameter real NF_DB = 1.5,
  parameter real C3 = 0.0,
  parameter real SAMPLE_RATE_HZ = 200e6,
  parameter integer SEED = 1
) (
  input  logic clk,
  input  logic en,
  input  real  rfin_i,
  input  real  rfin_q,
  output real  rfout_i = 0.0 / 0.0,
  output real  rfout_q = 0.0 / 0.0
);

  // constants
  localparam real PI = 3.14159265358979323846;
  localparam real K = 1.380649e-23;
  localparam real T0 = 290.0;
  localparam real R = 50.0;
  localparam real NAN = 0.0 / 0.0;

  // derived constants
  localparam real F = 10.0 ** (NF_DB / 10.0);
  localparam real SIGMA = $sqrt(K * T0 * (F - 1.0) * SAMPLE_RATE_HZ * R);
  localparam real G_RE = 10.0 ** (GAIN_DB / 20.0) * $cos(PHASE_DEG * PI / 180.0);
  localparam real G_IM = 10.0 ** (GAIN_DB / 20.0) * $sin(PHASE_DEG * PI / 180.0);
  localparam real A_SAT = C3 > 0.0 ? 1.0 / $sqrt(3.0 * C3) : 0.0;

  // reject parameters outside the law
  initial begin
    if (!(NF_DB >= 0.0)) $fatal(1, "cahow_lna: NF_DB = %g, must be at least 0", NF_DB);
    if (!(C3 >= 0.0)) $fatal(1, "cahow_lna: C3 = %g, must be at least 0", C3);
    if (!(SAMPLE_RATE_HZ > 0.0)) $fatal(1, "cahow_lna: SAMPLE_RATE_HZ = %g, must be positive", SAMPLE_RATE_HZ);
  end

  // output over input amplitude of the cubic, held at its peak above a_sat
  function automatic real compression(input real a);
    if (C3 == 0.0 || a < A_SAT) return 1.0 - C3 * a * a;
    return (2.0 / 3.0) * A_SAT / a;
  endfunction

  integer seed = SEED;
  real n_i, n_q, u_i, u_q, a, w_i, w_q;

  always @(posedge clk) begin
    // add the input noise
    n_i = SIGMA * ($dist_normal(seed, 0, 1_000_000) / 1.0e6);
    n_q = SIGMA * ($dist_normal(seed, 0, 1_000_000) / 1.0e6);
    u_i = rfin_i + n_i;
    u_q = rfin_q + n_q;

    // compress the amplitude and keep the phase
    a = $sqrt(u_i * u_i + u_q * u_q);
    w_i = u_i * compression(a);
    w_q = u_q * compression(a);

    // apply S21 and the enable
    case (en)
      1'b1: begin
        rfout_i <= G_RE * w_i - G_IM * w_q;
        rfout_q <= G_IM * w_i + G_RE * w_q;
      end
      1'b0: begin
        rfout_i <= 0.0;
        rfout_q <= 0.0;
      end
      default: begin
        rfout_i <= NAN;
        rfout_q <= NAN;
      end
    endcase
  end

endmodule
