// cahow-front LNA model testbench

`timescale 1ns / 1ps

module cahow_lna_tb;

  // model under test, with an input 1 dB point of -10.0 dBm
  localparam real GAIN_DB = 13.5;
  localparam real PHASE_DEG = -120.0;
  localparam real NF_DB = 1.6;
  localparam real C3 = 10.875;
  localparam real SAMPLE_RATE_HZ = 200e6;
  localparam integer SEED = 7;

  // constants
  localparam real PI = 3.14159265358979323846;
  localparam real K = 1.380649e-23;
  localparam real T0 = 290.0;
  localparam real R = 50.0;
  localparam real HALF_PERIOD_NS = 0.5e9 / SAMPLE_RATE_HZ;

  // closed-form figures
  localparam real F = 10.0 ** (NF_DB / 10.0);
  localparam real NOISE_DBM = 10.0 * $log10(K * T0 * SAMPLE_RATE_HZ * (F - 1.0) * 10.0 ** (GAIN_DB / 10.0) / 1e-3);
  localparam real A_SMALL = $sqrt(2.0 * R * 1e-3 * 10.0 ** (-40.0 / 10.0));
  localparam real A_1DB = $sqrt((1.0 - 10.0 ** (-1.0 / 20.0)) / C3);
  localparam real A_SAT = 1.0 / $sqrt(3.0 * C3);
  localparam real SATURATED_GAIN_DB = GAIN_DB + 20.0 * $log10((2.0 / 3.0) * A_SAT / (2.0 * A_SAT));

  logic clk = 1'b0;
  logic en;
  real rfin_i = 0.0;
  real rfin_q = 0.0;
  real rfout_i, rfout_q;

  cahow_lna #(
    .GAIN_DB(GAIN_DB),
    .PHASE_DEG(PHASE_DEG),
    .NF_DB(NF_DB),
    .C3(C3),
    .SAMPLE_RATE_HZ(SAMPLE_RATE_HZ),
    .SEED(SEED)
  ) dut (
    .clk(clk),
    .en(en),
    .rfin_i(rfin_i),
    .rfin_q(rfin_q),
    .rfout_i(rfout_i),
    .rfout_q(rfout_q)
  );

  always #(HALF_PERIOD_NS) clk = ~clk;

  // sums over one run
  real cross_re, cross_im, input_sum, output_sum;
  integer samples, nonzero, nonfinite, unknown;
  integer checks = 0;
  integer failures = 0;

  // drive a tone turning by step_deg a sample, pairing each output with the input a cycle earlier
  task automatic run_tone(input real amplitude, input real start_deg, input real step_deg, input integer count);
    real phase, last_i, last_q;
    cross_re = 0.0;
    cross_im = 0.0;
    input_sum = 0.0;
    output_sum = 0.0;
    samples = 0;
    nonzero = 0;
    nonfinite = 0;
    unknown = 0;
    phase = start_deg * PI / 180.0;
    @(negedge clk);
    rfin_i = amplitude * $cos(phase);
    rfin_q = amplitude * $sin(phase);
    repeat (count) begin
      last_i = rfin_i;
      last_q = rfin_q;
      @(negedge clk);
      cross_re += rfout_i * last_i + rfout_q * last_q;
      cross_im += rfout_q * last_i - rfout_i * last_q;
      input_sum += last_i * last_i + last_q * last_q;
      output_sum += rfout_i * rfout_i + rfout_q * rfout_q;
      samples += 1;
      if (rfout_i != 0.0 || rfout_q != 0.0) nonzero += 1;
      if (!(rfout_i - rfout_i == 0.0 && rfout_q - rfout_q == 0.0)) nonfinite += 1;
      if (rfout_i != rfout_i && rfout_q != rfout_q) unknown += 1;
      phase += step_deg * PI / 180.0;
      rfin_i = amplitude * $cos(phase);
      rfin_q = amplitude * $sin(phase);
    end
  endtask

  // figures of the last run
  function automatic real gain_db();
    return 20.0 * $log10($sqrt(cross_re * cross_re + cross_im * cross_im) / input_sum);
  endfunction

  function automatic real phase_deg();
    return $atan2(cross_im, cross_re) * 180.0 / PI;
  endfunction

  function automatic real output_dbm();
    return 10.0 * $log10(output_sum / samples / (2.0 * R) / 1e-3);
  endfunction

  // report one check; a NaN fails it
  task automatic check(input string name, input real measured, input real expected, input real tolerance, input string unit);
    checks += 1;
    if ($abs(measured - expected) <= tolerance) begin
      $display("PASS %-22s %12.4f %-4s expected %.4f +- %.4f", name, measured, unit, expected, tolerance);
    end else begin
      failures += 1;
      $display("FAIL %-22s %12.4f %-4s expected %.4f +- %.4f", name, measured, unit, expected, tolerance);
    end
  endtask

  task automatic check_count(input string name, input integer measured, input integer expected);
    checks += 1;
    if (measured == expected) begin
      $display("PASS %-22s %12d of %0d samples, expected %0d", name, measured, samples, expected);
    end else begin
      failures += 1;
      $display("FAIL %-22s %12d of %0d samples, expected %0d", name, measured, samples, expected);
    end
  endtask

  initial begin
    $display("cahow_lna: GAIN_DB %.2f, PHASE_DEG %.1f, NF_DB %.2f, C3 %.4f /V^2, SEED %0d",
             GAIN_DB, PHASE_DEG, NF_DB, C3, SEED);
    $display("closed form: noise %.4f dBm, a1 %.6f V (%.4f dBm), a_sat %.6f V",
             NOISE_DBM, A_1DB, 10.0 * $log10(A_1DB * A_1DB / (2.0 * R) / 1e-3), A_SAT);

    // check that an unknown or floating enable gives NaN
    run_tone(A_SMALL, 0.0, 0.0, 8);
    check_count("NaN with EN unknown", unknown, samples);
    en = 1'bz;
    run_tone(A_SMALL, 0.0, 0.0, 8);
    check_count("NaN with EN floating", unknown, samples);

    // check that no NaN or infinity follows EN
    en = 1'b1;
    run_tone(A_SMALL, 0.0, 7.0, 4000);
    check_count("finite after EN rises", nonfinite, 0);

    // measure the small-signal gain on a rotating tone
    run_tone(A_SMALL, 30.0, 360.0 * 5.0 / 64.0, 4096);
    check("small-signal gain", gain_db(), GAIN_DB, 0.1, "dB");
    check("small-signal phase", phase_deg(), PHASE_DEG, 1.0, "deg");

    // measure the gain on the quadrature input alone
    run_tone(A_SMALL, 90.0, 0.0, 1024);
    check("quadrature gain", gain_db(), GAIN_DB, 0.1, "dB");
    check("quadrature phase", phase_deg(), PHASE_DEG, 1.0, "deg");

    // measure the output noise with no input
    run_tone(0.0, 0.0, 0.0, 20000);
    check("output noise", output_dbm(), NOISE_DBM, 0.5, "dBm");

    // measure the gain at the 1 dB point and in saturation
    run_tone(A_1DB, -45.0, 0.0, 2000);
    check("gain at a1", gain_db(), GAIN_DB - 1.0, 0.05, "dB");
    run_tone(2.0 * A_SAT, 10.0, 0.0, 2000);
    check("gain at 2 a_sat", gain_db(), SATURATED_GAIN_DB, 0.05, "dB");

    // check that EN low gives exactly zero, with the noise still drawn
    en = 1'b0;
    run_tone(A_1DB, 0.0, 11.0, 1000);
    check_count("zero with EN low", nonzero, 0);

    if (failures > 0) $fatal(1, "%0d of %0d checks failed", failures, checks);
    $display("all %0d checks passed", checks);
    $finish(0);
  end

endmodule
