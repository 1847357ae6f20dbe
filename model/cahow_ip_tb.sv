// cahow-front IP model testbench

`include "cahow_lna_codes.svh"

`timescale 1ns / 1ps

module cahow_ip_tb;

  import cahow_lna_codes::*;

  // amplifier alone, with an input 1 dB point of -10.0 dBm on its default code
  localparam real GAIN_DB = 13.5;
  localparam real PHASE_DEG = -120.0;
  localparam real NF_DB = 1.6;
  localparam real C3 = 10.875;
  localparam real WAKE_NS = 47.3;
  localparam real SAMPLE_RATE_HZ = 200e6;
  localparam integer SEED = 7;

  // IP with the generated figures, a trim changed while on, and the next wake's trim
  localparam int FIRST_CODE = DEFAULT_CODE;
  localparam int IGNORED_CODE = 0;
  localparam int SECOND_CODE = 7;

  // constants
  localparam real PI = 3.14159265358979323846;
  localparam real K = 1.380649e-23;
  localparam real T0 = 290.0;
  localparam real R = 50.0;
  localparam real SAMPLE_NS = 1e9 / SAMPLE_RATE_HZ;
  localparam real CLK_NS = 31.25;

  // closed-form figures of the amplifier alone
  localparam real NOISE_DBM = 10.0 * $log10(K * T0 * SAMPLE_RATE_HZ * (10.0 ** (NF_DB / 10.0) - 1.0) * 10.0 ** (GAIN_DB / 10.0) / 1e-3);
  localparam real A_SMALL = $sqrt(2.0 * R * 1e-3 * 10.0 ** (-40.0 / 10.0));
  localparam real A_1DB = $sqrt((1.0 - 10.0 ** (-1.0 / 20.0)) / C3);
  localparam real A_SAT = 1.0 / $sqrt(3.0 * C3);
  localparam real SATURATED_GAIN_DB = GAIN_DB + 20.0 * $log10((2.0 / 3.0) * A_SAT / (2.0 * A_SAT));

  logic sample_clk = 1'b0;
  real rfin_i = 0.0;
  real rfin_q = 0.0;

  // amplifier alone
  logic pd;
  logic [2:0] t = 3'(DEFAULT_CODE);
  real lna_out_i, lna_out_q;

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
    .rfout_i(lna_out_i),
    .rfout_q(lna_out_q)
  );

  // IP, with rst_n and en unknown until driven, because the logic clears only on their edges
  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic [2:0] trim = 3'(FIRST_CODE);
  logic rdy;
  real ip_out_i, ip_out_q;

  cahow_ip #(
    .SAMPLE_RATE_HZ(SAMPLE_RATE_HZ),
    .SEED(SEED + 1)
  ) ip (
    .clk(clk),
    .rst_n(rst_n),
    .en(en),
    .trim(trim),
    .rdy(rdy),
    .sample_clk(sample_clk),
    .rfin_i(rfin_i),
    .rfin_q(rfin_q),
    .rfout_i(ip_out_i),
    .rfout_q(ip_out_q)
  );

  always #(SAMPLE_NS / 2.0) sample_clk = ~sample_clk;
  always #(CLK_NS / 2.0) clk = ~clk;

  // time of the last sample, which the outputs show until the next
  realtime sample_time;
  always @(posedge sample_clk) sample_time = $realtime;

  // sums over one run
  logic from_ip;
  real cross_re, cross_im, input_sum, output_sum;
  integer samples, nonzero, nonfinite, unknown;
  integer checks = 0;
  integer failures = 0;

  function automatic real out_i();
    return from_ip ? ip_out_i : lna_out_i;
  endfunction

  function automatic real out_q();
    return from_ip ? ip_out_q : lna_out_q;
  endfunction

  // drive a tone turning by step_deg a sample, pairing each output with the input a cycle earlier
  task automatic run_tone(input real amplitude, input real start_deg, input real step_deg, input integer count);
    real phase, last_i, last_q, y_i, y_q;
    cross_re = 0.0;
    cross_im = 0.0;
    input_sum = 0.0;
    output_sum = 0.0;
    samples = 0;
    nonzero = 0;
    nonfinite = 0;
    unknown = 0;
    phase = start_deg * PI / 180.0;
    @(negedge sample_clk);
    rfin_i = amplitude * $cos(phase);
    rfin_q = amplitude * $sin(phase);
    repeat (count) begin
      last_i = rfin_i;
      last_q = rfin_q;
      @(negedge sample_clk);
      y_i = out_i();
      y_q = out_q();
      cross_re += y_i * last_i + y_q * last_q;
      cross_im += y_q * last_i - y_i * last_q;
      input_sum += last_i * last_i + last_q * last_q;
      output_sum += y_i * y_i + y_q * y_q;
      samples += 1;
      if (y_i != 0.0 || y_q != 0.0) nonzero += 1;
      if (!(y_i - y_i == 0.0 && y_q - y_q == 0.0)) nonfinite += 1;
      if (y_i != y_i && y_q != y_q) unknown += 1;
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

  // closed-form figures of one code
  function automatic real noise_dbm(input real gain, input real nf);
    return 10.0 * $log10(K * T0 * SAMPLE_RATE_HZ * (10.0 ** (nf / 10.0) - 1.0) * 10.0 ** (gain / 10.0) / 1e-3);
  endfunction

  function automatic real one_db_amplitude(input real c3);
    return $sqrt((1.0 - 10.0 ** (-1.0 / 20.0)) / c3);
  endfunction

  // report one check; a NaN fails it
  task automatic check(input string name, input real measured, input real expected, input real tolerance, input string unit);
    checks += 1;
    if ($abs(measured - expected) <= tolerance) begin
      $display("PASS %-40s %12.4f %-4s expected %.4f +- %.4f", name, measured, unit, expected, tolerance);
    end else begin
      failures += 1;
      $display("FAIL %-40s %12.4f %-4s expected %.4f +- %.4f", name, measured, unit, expected, tolerance);
    end
  endtask

  task automatic check_window(input string name, input real measured, input real low, input real high, input string unit);
    checks += 1;
    if (measured >= low && measured < high) begin
      $display("PASS %-40s %12.4f %-4s expected from %.4f up to %.4f", name, measured, unit, low, high);
    end else begin
      failures += 1;
      $display("FAIL %-40s %12.4f %-4s expected from %.4f up to %.4f", name, measured, unit, low, high);
    end
  endtask

  task automatic check_at_least(input string name, input real measured, input real low, input string unit);
    checks += 1;
    if (measured >= low) begin
      $display("PASS %-40s %12.4f %-4s expected at least %.4f", name, measured, unit, low);
    end else begin
      failures += 1;
      $display("FAIL %-40s %12.4f %-4s expected at least %.4f", name, measured, unit, low);
    end
  endtask

  task automatic check_count(input string name, input integer measured, input integer expected);
    checks += 1;
    if (measured == expected) begin
      $display("PASS %-40s %12d of %0d samples, expected %0d", name, measured, samples, expected);
    end else begin
      failures += 1;
      $display("FAIL %-40s %12d of %0d samples, expected %0d", name, measured, samples, expected);
    end
  endtask

  task automatic check_code(input string name, input logic [2:0] measured, input int expected);
    checks += 1;
    if (measured === 3'(expected)) begin
      $display("PASS %-40s %12d expected %0d", name, measured, expected);
    end else begin
      failures += 1;
      $display("FAIL %-40s %12d expected %0d", name, measured, expected);
    end
  endtask

  // Follow a wake of the amplifier alone from pd falling, with a steady tone on. The first
  // nonzero output must come from the first sample at or after fall + wake_ns.
  task automatic check_wake(input string name, input real wake_ns, input real limit_ns);
    realtime fall, first, stop;
    logic done;
    fall = $realtime;
    done = 1'b0;
    stop = fall + limit_ns;
    rfin_i = A_SMALL;
    rfin_q = 0.0;
    first = -1.0;
    while (!done && $realtime < stop) begin
      @(negedge sample_clk);
      if (out_i() != 0.0 || out_q() != 0.0) begin
        first = sample_time;
        done = 1'b1;
      end
    end
    check_window({name, ", first output"}, first - fall, wake_ns, wake_ns + SAMPLE_NS, "ns");
  endtask

  // follow the IP's wake from en rising, and check pd, t, the model's wake and rdy
  task automatic wake_ip(input string name, input int code);
    realtime fall, first, ready;
    integer edges;
    logic output_seen;

    // raise en halfway between clock edges, then count rising edges until rdy
    @(negedge clk);
    #(CLK_NS / 4.0);
    en = 1'b1;
    edges = 0;
    output_seen = 1'b0;
    fall = -1.0;
    first = -1.0;
    rfin_i = A_SMALL;
    rfin_q = 0.0;
    fork
      begin
        @(negedge ip.pd);
        fall = $realtime;
        while (!output_seen) begin
          @(negedge sample_clk);
          if (ip_out_i != 0.0 || ip_out_q != 0.0) begin
            first = sample_time;
            output_seen = 1'b1;
          end
        end
      end
    join_none
    while (rdy !== 1'b1 && edges < 20) begin
      @(posedge clk);
      edges += 1;
      ready = $realtime;
      #1;
    end
    disable fork;

    check_code({name, ": t at the wake"}, ip.t, code);
    check({name, ": en to rdy"}, edges, 4 + ip.ctrl.PRE_CYCLES + ip.ctrl.WAKE_CYCLES, 0.0, "edge");
    check_window({name, ": wake, first output"}, first - fall, code_wake_ns(code), code_wake_ns(code) + SAMPLE_NS, "ns");
    check_at_least({name, ": rdy after the wake"}, ready - fall - code_wake_ns(code), 0.0, "ns");
    check_at_least({name, ": rdy after the first output"}, ready - first, 0.0, "ns");
  endtask

  // measure the gain, phase, noise and 1 dB point of the IP against one code's figures
  task automatic check_code_figures(input string name, input int code);
    from_ip = 1'b1;
    run_tone(A_SMALL, 30.0, 360.0 * 5.0 / 64.0, 4096);
    check({name, ": small-signal gain"}, gain_db(), code_gain_db(code), 0.02, "dB");
    check({name, ": small-signal phase"}, phase_deg(), code_phase_deg(code), 0.2, "deg");
    run_tone(0.0, 0.0, 0.0, 20000);
    check({name, ": output noise"}, output_dbm(), noise_dbm(code_gain_db(code), code_nf_db(code)), 0.1, "dBm");
    run_tone(one_db_amplitude(code_c3(code)), -45.0, 0.0, 2000);
    check({name, ": gain at its 1 dB point"}, gain_db(), code_gain_db(code) - 1.0, 0.05, "dB");
  endtask

  initial begin
    $display("amplifier alone: GAIN_DB %.2f, PHASE_DEG %.1f, NF_DB %.2f, C3 %.4f /V^2, WAKE_NS %.2f, SEED %0d",
             GAIN_DB, PHASE_DEG, NF_DB, C3, WAKE_NS, SEED);
    $display("closed form: noise %.4f dBm, a1 %.6f V (%.4f dBm), a_sat %.6f V",
             NOISE_DBM, A_1DB, 10.0 * $log10(A_1DB * A_1DB / (2.0 * R) / 1e-3), A_SAT);
    for (int code = 0; code < 8; code++)
      $display("code %0d: gain %.3f dB, phase %.2f deg, NF %.3f dB, C3 %.3f /V^2, wake %.1f ns", code,
               code_gain_db(code), code_phase_deg(code), code_nf_db(code), code_c3(code), code_wake_ns(code));

    // check that an unknown or floating pd gives NaN
    from_ip = 1'b0;
    run_tone(A_SMALL, 0.0, 0.0, 8);
    check_count("NaN with PD unknown", unknown, samples);
    pd = 1'bz;
    run_tone(A_SMALL, 0.0, 0.0, 8);
    check_count("NaN with PD floating", unknown, samples);

    // check that the output stays zero while PD is high
    pd = 1'b1;
    run_tone(A_1DB, 0.0, 11.0, 1000);
    check_count("zero with PD high", nonzero, 0);

    // check the wake, then that no NaN or infinity follows it
    @(negedge sample_clk);
    #1.3;
    pd = 1'b0;
    check_wake("wake of the amplifier alone", WAKE_NS, 1000.0);
    run_tone(A_SMALL, 0.0, 7.0, 4000);
    check_count("finite after the wake", nonfinite, 0);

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

    // move T while PD is low, which is flagged and leaves the figures alone
    $display("note: the next error line is expected");
    t = 3'(SECOND_CODE);
    run_tone(A_SMALL, 30.0, 360.0 * 5.0 / 64.0, 1024);
    check("phase after T moved while on", phase_deg(), PHASE_DEG, 1.0, "deg");
    check("T moves flagged while on", real'(lna.pin_rule_breaches), 1.0, 0.0, "");

    // check that PD high gives exactly zero, with the noise still drawn
    pd = 1'b1;
    run_tone(A_1DB, 0.0, 11.0, 1000);
    check_count("zero with PD high again", nonzero, 0);

    // wake at the moved code, for which corner figures have no entry
    $display("note: the next error line is expected");
    pd = 1'b0;
    run_tone(A_SMALL, 30.0, 360.0 * 5.0 / 64.0, 400);
    check_count("NaN at another code with corner figures", unknown, samples);

    // check that an unknown T when PD falls gives NaN
    pd = 1'b1;
    t = 3'bx1x;
    run_tone(A_SMALL, 0.0, 0.0, 8);
    pd = 1'b0;
    run_tone(A_SMALL, 0.0, 0.0, 400);
    check_count("NaN with T unknown at the wake", unknown, samples);

    // reset the IP and hold it off
    from_ip = 1'b1;
    rst_n = 1'b0;
    en = 1'b0;
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    run_tone(A_SMALL, 0.0, 0.0, 200);
    check_count("IP: zero while off", nonzero, 0);
    check_code("IP: t after reset", ip.t, DEFAULT_CODE);

    // wake at the default code
    wake_ip("IP first wake", FIRST_CODE);
    check_code_figures($sformatf("IP code %0d", FIRST_CODE), FIRST_CODE);

    // change trim while on, which the logic ignores
    trim = 3'(IGNORED_CODE);
    repeat (8) @(posedge clk);
    check_code("IP: t after trim moved while on", ip.t, FIRST_CODE);
    from_ip = 1'b1;
    run_tone(A_SMALL, 30.0, 360.0 * 5.0 / 64.0, 4096);
    check("IP: gain after trim moved while on", gain_db(), code_gain_db(FIRST_CODE), 0.02, "dB");

    // drop en, which powers down without the clock
    @(negedge clk);
    en = 1'b0;
    #1;
    checks += 1;
    if (ip.pd === 1'b1 && rdy === 1'b0) begin
      $display("PASS %-40s pd %b rdy %b, 1 ns after en fell", "IP: off at once", ip.pd, rdy);
    end else begin
      failures += 1;
      $display("FAIL %-40s pd %b rdy %b, 1 ns after en fell", "IP: off at once", ip.pd, rdy);
    end
    run_tone(A_SMALL, 0.0, 0.0, 100);
    check_count("IP: zero after en fell", nonzero, 0);

    // change trim while off, which the next wake loads
    trim = 3'(SECOND_CODE);
    repeat (4) @(posedge clk);
    wake_ip("IP second wake", SECOND_CODE);
    check_code_figures($sformatf("IP code %0d", SECOND_CODE), SECOND_CODE);

    if (failures > 0) $fatal(1, "%0d of %0d checks failed", failures, checks);
    $display("all %0d checks passed", checks);
    $finish(0);
  end

endmodule
