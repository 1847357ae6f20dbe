// cahow-front LNA, complex-baseband model

`include "cahow_lna_codes.svh"

`timescale 1ns / 1ps

// Waves are complex envelopes in peak volts on 50 ohm, so a wave x carries |x|^2 / 100 W. The
// output is registered on the rising edge of clk. The figures of each bias code come from
// cahow_lna_codes.svh. GAIN_DB to WAKE_NS, where set, replace the default code's figures, for
// example with those of another corner. The table holds tt only, so with any of them set a wake
// at another code has no figures of its own and gives NaN.
module cahow_lna #(
  parameter real GAIN_DB = 0.0 / 0.0,
  parameter real PHASE_DEG = 0.0 / 0.0,
  parameter real NF_DB = 0.0 / 0.0,
  parameter real C3 = 0.0 / 0.0,
  parameter real WAKE_NS = 0.0 / 0.0,
  parameter real SAMPLE_RATE_HZ = 200e6,
  parameter integer SEED = 1
) (
  input  logic       clk,
  input  logic       pd,
  input  logic [2:0] t,
  input  real        rfin_i,
  input  real        rfin_q,
  output real        rfout_i = 0.0 / 0.0,
  output real        rfout_q = 0.0 / 0.0
);

  import cahow_lna_codes::*;

  // constants
  localparam real PI = 3.14159265358979323846;
  localparam real K = 1.380649e-23;
  localparam real T0 = 290.0;
  localparam real R = 50.0;
  localparam real NAN = 0.0 / 0.0;

  // figures of one code, with the overrides on the default code
  function automatic real pick(input int code, input real override, input real table_value);
    return (code == DEFAULT_CODE && override == override) ? override : table_value;
  endfunction

  function automatic real gain_db_of(input int code);
    return pick(code, GAIN_DB, code_gain_db(code));
  endfunction

  function automatic real phase_deg_of(input int code);
    return pick(code, PHASE_DEG, code_phase_deg(code));
  endfunction

  function automatic real nf_db_of(input int code);
    return pick(code, NF_DB, code_nf_db(code));
  endfunction

  function automatic real c3_of(input int code);
    return pick(code, C3, code_c3(code));
  endfunction

  function automatic real wake_ns_of(input int code);
    return pick(code, WAKE_NS, code_wake_ns(code));
  endfunction

  // reject figures outside the law
  initial begin
    if (!(SAMPLE_RATE_HZ > 0.0)) $fatal(1, "cahow_lna: SAMPLE_RATE_HZ = %g, must be positive", SAMPLE_RATE_HZ);
    for (int code = 0; code < 8; code++) begin
      if (!(gain_db_of(code) - gain_db_of(code) == 0.0 && phase_deg_of(code) - phase_deg_of(code) == 0.0))
        $fatal(1, "cahow_lna: code %0d: gain %g dB and phase %g deg must be finite", code,
               gain_db_of(code), phase_deg_of(code));
      if (!(nf_db_of(code) >= 0.0)) $fatal(1, "cahow_lna: code %0d: NF %g dB, must be at least 0", code, nf_db_of(code));
      if (!(c3_of(code) >= 0.0)) $fatal(1, "cahow_lna: code %0d: C3 %g, must be at least 0", code, c3_of(code));
      if (!(wake_ns_of(code) >= 0.0)) $fatal(1, "cahow_lna: code %0d: wake %g ns, must be at least 0", code, wake_ns_of(code));
    end
  end

  // corner figures in place of the table's
  localparam bit OVERRIDDEN = GAIN_DB == GAIN_DB || PHASE_DEG == PHASE_DEG || NF_DB == NF_DB ||
                              C3 == C3 || WAKE_NS == WAKE_NS;

  // T moves that the pins forbid, counted for testbenches
  int pin_rule_breaches = 0;

  // figures in effect, set when pd falls
  logic [2:0] code;
  logic on = 1'b0;
  real fall_ns;
  real wake_ns = NAN;
  real sigma = 0.0;
  real g_re = NAN;
  real g_im = NAN;
  real c3 = NAN;
  real a_sat = 0.0;

  // start a wake with the code present on the pins
  task automatic start_wake();
    real gain, phase, noise_factor;
    on = 1'b1;
    fall_ns = $realtime;
    code = t;
    if ($isunknown(code)) begin
      wake_ns = NAN;
      return;
    end
    if (OVERRIDDEN && code != DEFAULT_CODE) begin
      $error("cahow_lna: wake at code %0d with corner figures, which hold for code %0d only", code, DEFAULT_CODE);
      wake_ns = NAN;
      return;
    end
    gain = 10.0 ** (gain_db_of(code) / 20.0);
    phase = phase_deg_of(code) * PI / 180.0;
    noise_factor = 10.0 ** (nf_db_of(code) / 10.0);
    wake_ns = wake_ns_of(code);
    g_re = gain * $cos(phase);
    g_im = gain * $sin(phase);
    sigma = $sqrt(K * T0 * (noise_factor - 1.0) * SAMPLE_RATE_HZ * R);
    c3 = c3_of(code);
    a_sat = c3 > 0.0 ? 1.0 / $sqrt(3.0 * c3) : 0.0;
  endtask

  // Every change of pd to 0 starts a wake and any other change ends it. T is read only here,
  // as the pins let it move only while PD is high.
  always @(pd) begin
    if (pd === 1'b0) start_wake();
    else on = 1'b0;
  end

  // flag T moving while PD is low; the figures keep the code of the wake
  always @(t) begin
    if (pd === 1'b0) begin
      pin_rule_breaches += 1;
      $error("cahow_lna: T moved to %b while PD is low", t);
    end
  end

  // output over input amplitude of the cubic, held at its peak above a_sat
  function automatic real compression(input real a);
    if (c3 == 0.0 || a < a_sat) return 1.0 - c3 * a * a;
    return (2.0 / 3.0) * a_sat / a;
  endfunction

  integer seed = SEED;
  real n_i, n_q, u_i, u_q, a, w_i, w_q;

  always @(posedge clk) begin
    // catch a pd that starts low, or whose fall shares this time step and is not yet seen
    if (pd === 1'b0 && !on) start_wake();

    // add the input noise
    n_i = sigma * ($dist_normal(seed, 0, 1_000_000) / 1.0e6);
    n_q = sigma * ($dist_normal(seed, 0, 1_000_000) / 1.0e6);
    u_i = rfin_i + n_i;
    u_q = rfin_q + n_q;

    // compress the amplitude and keep the phase
    a = $sqrt(u_i * u_i + u_q * u_q);
    w_i = u_i * compression(a);
    w_q = u_q * compression(a);

    // apply S21 once awake
    case (pd)
      1'b0: begin
        if (wake_ns != wake_ns) begin
          rfout_i <= NAN;
          rfout_q <= NAN;
        end else if ($realtime - fall_ns < wake_ns) begin
          rfout_i <= 0.0;
          rfout_q <= 0.0;
        end else begin
          rfout_i <= g_re * w_i - g_im * w_q;
          rfout_q <= g_im * w_i + g_re * w_q;
        end
      end
      1'b1: begin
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
