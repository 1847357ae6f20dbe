// cahow-front control logic testbench

`timescale 1ns / 1ps

// GATE_LEVEL runs the cases on a netlist of cahow_ctrl at its default parameters. It leaves out
// every probe of the logic's inner nets and the instance without precharge, because a netlist
// has neither the RTL's nets nor its parameters.

module cahow_ctrl_bench #(
  // -1 keeps the RTL's own default
  parameter int PRE_OVERRIDE = -1
) (
  input  logic start,
  output logic done,
  output int   failures
);

  localparam realtime PERIOD = 31.25;
  localparam int OFF = 0;
  localparam int MOST_CYCLES = 12;

  // Leave rst_n and en unknown until the reset case drives them, as at power-up. A clear needs
  // an edge on rst_n & en in simulation, and an input that is low from time zero gives none.
  logic clk = 1'b0;
  logic clock_running = 1'b0;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic [2:0] trim = 3'b000;
  logic pd, pre, rdy;
  logic [2:0] t;

`ifdef GATE_LEVEL
  cahow_ctrl dut (.clk(clk), .rst_n(rst_n), .en(en), .trim(trim), .pd(pd), .pre(pre), .t(t), .rdy(rdy));
`else
  if (PRE_OVERRIDE < 0) begin : chip
    cahow_ctrl dut (.clk(clk), .rst_n(rst_n), .en(en), .trim(trim), .pd(pd), .pre(pre), .t(t), .rdy(rdy));
  end else begin : chip
    cahow_ctrl #(.PRE_CYCLES(PRE_OVERRIDE)) dut (
      .clk(clk), .rst_n(rst_n), .en(en), .trim(trim), .pd(pd), .pre(pre), .t(t), .rdy(rdy)
    );
  end
`endif

  int pre_cycles;
  int wake_cycles;
  int rdy_edge;
  string label;
  string problem = "";

  // clock that the cases can stop and restart
  always begin
    #(PERIOD / 2);
    if (clock_running) clk = ~clk;
  end

  // edge count and output event times
  int edges = 0;
  int pd_falls = 0;
  int pre_rises = 0;
  int rdy_rises = 0;
  realtime pd_rise_time = -1.0;
  realtime pre_fall_time = -1.0;
  realtime rdy_fall_time = -1.0;
  realtime rdy_rise_time = -1.0;

  always @(posedge clk) edges++;
  always @(negedge pd) pd_falls++;
  always @(posedge pd) pd_rise_time = $realtime;
  always @(posedge pre) pre_rises++;
  always @(negedge pre) pre_fall_time = $realtime;
  always @(posedge rdy) begin
    rdy_rises++;
    rdy_rise_time = $realtime;
  end
  always @(negedge rdy) rdy_fall_time = $realtime;

  // watch t over the whole run
  // Sample pd 1 ps after t moves, because a reset moves t and raises pd in the same time step.
  int t_moves_powered = 0;
  string t_moves_seen = "";

  always @(t) begin
    #1ps;
    if (pd !== 1'b1) begin
      t_moves_powered++;
      if (t_moves_powered <= 3)
        t_moves_seen = {t_moves_seen, $sformatf(" t=%b at %.3f ns", t, $realtime - 0.001)};
    end
  end

  // watch the registers that must hold in OFF
  int held_changes = 0;
  int sync_changes = 0;

`ifdef GATE_LEVEL
  always @(pd or pre or rdy or t) held_changes++;
`else
  always @(chip.dut.state or chip.dut.count or pd or pre or rdy or t) held_changes++;
  always @(chip.dut.en_sync) sync_changes++;
`endif

  // count the rising edges of the gated clocks
  int wake_clk_edges = 0;
  int block_clk_edges = 0;

`ifndef GATE_LEVEL
  always @(posedge chip.dut.wake_clk) wake_clk_edges++;
  always @(posedge chip.dut.block_clk) block_clk_edges++;
`endif

  // case results
  // Append with if and else, because Icarus returns an empty string from ?: on strings.
  task automatic note(input string text);
    if (problem == "") problem = text;
    else problem = {problem, ", ", text};
  endtask

  task automatic finish_case(input string name);
    if (problem == "") begin
      $display("PASS %s.%s", label, name);
    end else begin
      failures++;
      $display("FAIL %s.%s: %s", label, name, problem);
    end
    problem = "";
  endtask

  // note any output or state that is not off
  task automatic check_off(input string when);
    if (pd !== 1'b1) note($sformatf("%s pd=%b", when, pd));
    if (pre !== 1'b0) note($sformatf("%s pre=%b", when, pre));
    if (rdy !== 1'b0) note($sformatf("%s rdy=%b", when, rdy));
`ifndef GATE_LEVEL
    if (chip.dut.state !== OFF) note($sformatf("%s state=%0d", when, chip.dut.state));
`endif
  endtask

  // run clock edges with en low and check that nothing wakes
  task automatic stay_off(input int count, input string when);
    repeat (count) begin
      @(posedge clk);
      #1;
      check_off(when);
    end
  endtask

  // drop en between edges and check that everything is off in the same time step
  task automatic drop_en(input string when);
    realtime fall_time;
    int edge_count;
    logic was_on, was_pre, was_rdy;
    was_on = pd === 1'b0;
    was_pre = pre === 1'b1;
    was_rdy = rdy === 1'b1;
    edge_count = edges;
    en = 1'b0;
    fall_time = $realtime;
    #1ps;
    if (edges != edge_count) note($sformatf("%s a clock edge came before the check", when));
    check_off($sformatf("%s, 1 ps after en fell,", when));
    if (was_on && pd === 1'b1 && pd_rise_time != fall_time)
      note($sformatf("%s pd rose at %.3f ns, en fell at %.3f ns", when, pd_rise_time, fall_time));
    if (was_pre && pre === 1'b0 && pre_fall_time != fall_time)
      note($sformatf("%s pre fell at %.3f ns, en fell at %.3f ns", when, pre_fall_time, fall_time));
    if (was_rdy && rdy === 1'b0 && rdy_fall_time != fall_time)
      note($sformatf("%s rdy fell at %.3f ns, en fell at %.3f ns", when, rdy_fall_time, fall_time));
  endtask

  // raise en phase_ns after an edge and follow the wake edge by edge until rdy
  // Edges are numbered from the first one after en rises. Differences are noted as problems.
  task automatic follow_wake(input realtime phase_ns, input logic [2:0] code, input string when);
    int t_edge, pd_edge, pre_rise, pre_fall;
    int last_edge;
    logic [2:0] t_before;
    realtime en_time;
    real cycles;
    t_edge = 0;
    pd_edge = 0;
    pre_rise = 0;
    pre_fall = 0;
    rdy_edge = 0;
    last_edge = 4 + pre_cycles + wake_cycles;

    @(posedge clk);
    #(phase_ns);
    trim = code;
    t_before = t;
    en = 1'b1;
    en_time = $realtime;

    for (int n = 1; n <= last_edge + 4 && rdy_edge == 0; n++) begin
      @(posedge clk);
      #1;
      if (t_edge == 0 && t !== t_before) t_edge = n;
      if (pd_edge == 0 && pd === 1'b0) pd_edge = n;
      if (pre_rise == 0 && pre === 1'b1) pre_rise = n;
      if (pre_rise != 0 && pre_fall == 0 && pre === 1'b0) pre_fall = n;
      if (rdy_edge == 0 && rdy === 1'b1) rdy_edge = n;

      // move trim once t has loaded, so that a second read shows
      if (t_edge != 0) trim = ~code;
    end
    cycles = (rdy_rise_time - en_time) / PERIOD;

    if (pre_rise != 0)
      $display("%s %s: t on edge %0d, pd low on edge %0d, pre high on edges %0d to %0d, rdy on edge %0d, %.2f cycles after en",
               label, when, t_edge, pd_edge, pre_rise, pre_fall, rdy_edge, cycles);
    else
      $display("%s %s: t on edge %0d, pd low on edge %0d, pre never high, rdy on edge %0d, %.2f cycles after en",
               label, when, t_edge, pd_edge, rdy_edge, cycles);

    // load and power-up order
    if (code === t_before) note($sformatf("%s trim %b equals the old t, so its load cannot be seen", when, code));
    if (t !== code) note($sformatf("%s t=%b after the wake, trim was %b", when, t, code));
    if (t_edge != 3) note($sformatf("%s t loaded on edge %0d, expected 3", when, t_edge));
    if (pd_edge != t_edge + 1) note($sformatf("%s pd fell on edge %0d, t loaded on edge %0d", when, pd_edge, t_edge));

    // precharge and count
    if (pre_cycles > 0) begin
      if (pre_rise != pd_edge) note($sformatf("%s pre rose on edge %0d, pd fell on edge %0d", when, pre_rise, pd_edge));
      if (pre_fall - pre_rise != pre_cycles)
        note($sformatf("%s pre high for %0d cycles, expected %0d", when, pre_fall - pre_rise, pre_cycles));
      if (rdy_edge - pre_fall != wake_cycles)
        note($sformatf("%s rdy %0d cycles after pre fell, expected %0d", when, rdy_edge - pre_fall, wake_cycles));
    end else begin
      if (pre_rise != 0) note($sformatf("%s pre rose on edge %0d with no precharge", when, pre_rise));
      if (rdy_edge - pd_edge != wake_cycles)
        note($sformatf("%s rdy %0d cycles after pd fell, expected %0d", when, rdy_edge - pd_edge, wake_cycles));
    end

    // total from en
    if (rdy_edge != last_edge) note($sformatf("%s rdy on edge %0d, expected %0d", when, rdy_edge, last_edge));
    if (rdy_edge == 0 || cycles > MOST_CYCLES)
      note($sformatf("%s rdy %.2f cycles after en, at most %0d allowed", when, cycles, MOST_CYCLES));
  endtask

  // hold en high after rdy and check that the outputs stay on and both gated clocks stop
  task automatic stay_on(input int count, input logic [2:0] code, input string when);
    int wake_edges, block_edges;
    wake_edges = wake_clk_edges;
    block_edges = block_clk_edges;
    repeat (count) begin
      @(posedge clk);
      #1;
      if (pd !== 1'b0 || pre !== 1'b0 || rdy !== 1'b1 || t !== code)
        note($sformatf("%s pd=%b pre=%b rdy=%b t=%b", when, pd, pre, rdy, t));
    end
    if (wake_clk_edges != wake_edges || block_clk_edges != block_edges)
      note($sformatf("%s the gated clocks rose %0d and %0d times in %0d cycles with rdy high", when,
                     wake_clk_edges - wake_edges, block_clk_edges - block_edges, count));
  endtask

  // step to a point a third of a cycle after the next edge
  task automatic mid_cycle();
    @(posedge clk);
    #10;
  endtask

  // reset with en low, first with clk stopped
  task automatic case_reset();
    #3;
    en = 1'b0;
    rst_n = 1'b0;
    #1ps;
    if (pd !== 1'b1 || pre !== 1'b0 || rdy !== 1'b0 || t !== 3'b100)
      note($sformatf("at reset pd=%b pre=%b rdy=%b t=%b", pd, pre, rdy, t));
    #100;
    if (pd !== 1'b1 || pre !== 1'b0 || rdy !== 1'b0 || t !== 3'b100)
      note($sformatf("100 ns into reset without clk pd=%b pre=%b rdy=%b t=%b", pd, pre, rdy, t));
    clock_running = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1;
      if (pd !== 1'b1 || pre !== 1'b0 || rdy !== 1'b0 || t !== 3'b100)
        note($sformatf("during reset pd=%b pre=%b rdy=%b t=%b", pd, pre, rdy, t));
    end
    #5 rst_n = 1'b1;
    repeat (16) begin
      @(posedge clk);
      #1;
      if (pd !== 1'b1 || pre !== 1'b0 || rdy !== 1'b0 || t !== 3'b100)
        note($sformatf("after reset pd=%b pre=%b rdy=%b t=%b", pd, pre, rdy, t));
    end
    finish_case("reset");
  endtask

  // wake at one phase of en against clk, then power down from on
  task automatic case_wake(input int phase_ps, input logic [2:0] code);
    string name;
    name = $sformatf("wake_phase_%0dps", phase_ps);
    follow_wake(phase_ps / 1000.0, code, name);
    stay_on(4, code, "after rdy");
    mid_cycle();
    drop_en("from on");
    stay_off(4, "after en fell");
    finish_case(name);
  endtask

  // drop en while pre is high
  task automatic case_drop_in_precharge();
    int n;
    mid_cycle();
    trim = ~t;
    en = 1'b1;
    n = 0;
    while (pre !== 1'b1 && n < 12) begin
      @(posedge clk);
      #1;
      n++;
    end
    if (pre !== 1'b1) note("pre never rose");
    #9;
    drop_en("in precharge");
    stay_off(6, "after en fell");
    finish_case("drop_in_precharge");
  endtask

  // drop en two edges into the count to rdy
  task automatic case_drop_in_count();
    int n;
    mid_cycle();
    trim = ~t;
    en = 1'b1;
    n = 0;
    while (!(pd === 1'b0 && pre === 1'b0) && n < 12 + pre_cycles) begin
      @(posedge clk);
      #1;
      n++;
    end
    if (pd !== 1'b0 || pre !== 1'b0) note($sformatf("the count never started, pd=%b pre=%b", pd, pre));
    repeat (2) @(posedge clk);
    #10;
    if (rdy !== 1'b0) note("rdy already high before the drop");
    drop_en("in the count");
    stay_off(10, "after en fell");
    finish_case("drop_in_count");
  endtask

  // en pulses shorter than a cycle
  // Such a pulse spans at most one rising edge, so it never reaches the second synchroniser
  // flop. It must leave pd high, pre and rdy low, t unchanged and the state in OFF.
  task automatic short_pulse(input realtime delay_ns, input realtime width_ns);
    logic [2:0] t_before;
    int falls, pre_count, rdy_count;
    t_before = t;
    falls = pd_falls;
    pre_count = pre_rises;
    rdy_count = rdy_rises;
    trim = ~t;
    @(posedge clk);
    #(delay_ns);
    en = 1'b1;
    #(width_ns);
    en = 1'b0;
    stay_off(8, $sformatf("after a %.1f ns pulse at %.1f ns", width_ns, delay_ns));
    if (pd_falls != falls || pre_rises != pre_count || rdy_rises != rdy_count || t !== t_before)
      note($sformatf("a %.1f ns pulse %.1f ns after an edge moved pd %0d times, pre %0d, rdy %0d, t %b to %b",
                     width_ns, delay_ns, pd_falls - falls, pre_rises - pre_count, rdy_rises - rdy_count,
                     t_before, t));
  endtask

  task automatic case_short_pulse();
    short_pulse(10.0, 5.0);
    short_pulse(25.0, 20.0);
    short_pulse(1.0, 30.0);
    short_pulse(20.0, 31.0);
    short_pulse(30.0, 31.0);
    short_pulse(8.0, 15.0);
    finish_case("short_pulse");
  endtask

  // stop clk as en falls, from on or from the count
  task automatic case_clock_stop(input int edges_after_pd, input string name);
    int n;
    mid_cycle();
    trim = ~t;
    en = 1'b1;
    n = 0;
    while (pd !== 1'b0 && n < 12) begin
      @(posedge clk);
      #1;
      n++;
    end
    repeat (edges_after_pd) @(posedge clk);
    #2;
    if (pd !== 1'b0) note("pd never fell");
    if (rdy !== (edges_after_pd >= pre_cycles + wake_cycles)) note($sformatf("rdy=%b before the stop", rdy));
    clock_running = 1'b0;
    drop_en("with clk stopped");
    #500;
    check_off("500 ns later");
    if (clk !== 1'b1) note("clk did not stop high");
    clock_running = 1'b1;
    stay_off(10, "after clk restarted");
    finish_case(name);
  endtask

  // toggle en with clk stopped, from on, then restart clk with en low
  task automatic case_toggle_without_clock();
    logic [2:0] code;
    int edge_count;
    code = ~t;
    follow_wake(5.0, code, "toggle_without_clock");
    if (rdy !== 1'b1) note("never reached rdy");
    mid_cycle();
    clock_running = 1'b0;
    #20;
    edge_count = edges;
    drop_en("first fall without clk");
    #40 en = 1'b1;
    #1ps check_off("en high again without clk");
    #300 check_off("300 ns later");
    en = 1'b0;
    #5 en = 1'b1;
    #3 en = 1'b0;
    #1ps check_off("after a 3 ns pulse");
    #200 en = 1'b1;
    #1000 check_off("en high for 1 us without clk");
    en = 1'b0;
    #100;
    check_off("en low again");
    if (edges != edge_count) note("a clock edge came while clk was stopped");
`ifndef GATE_LEVEL
    if (chip.dut.en_sync !== 2'b00) note($sformatf("synchroniser at %b", chip.dut.en_sync));
`endif
    clock_running = 1'b1;
    stay_off(20, "after clk restarted");
    if (t !== code) note($sformatf("t=%b, loaded %b", t, code));
    finish_case("toggle_without_clock");
  endtask

  // change trim while on, then wake again with the last code
  task automatic case_trim_while_on();
    logic [2:0] first, last;
    first = t ^ 3'b011;
    last = first ^ 3'b101;
    follow_wake(20.0, first, "trim_while_on first wake");
    for (int n = 0; n < 16; n++) begin
      @(posedge clk);
      #(n + 1.5);
      trim = n[0] ? last : ~first;
    end
    trim = last;
    stay_on(4, first, "with trim changed");
    mid_cycle();
    drop_en("between wakes");
    stay_off(4, "between wakes");
    if (t !== first) note($sformatf("t=%b while off, loaded %b", t, first));
    follow_wake(12.0, last, "trim_while_on second wake");
    mid_cycle();
    drop_en("after the second wake");
    finish_case("trim_while_on");
  endtask

  // reset while on, then release it with en still high
  task automatic case_reset_while_on();
    logic [2:0] code;
    realtime reset_time;
    int release_edge;
    code = t == 3'b011 ? 3'b110 : 3'b011;
    follow_wake(3.0, code, "reset_while_on");
    stay_on(2, code, "before reset");
    mid_cycle();
    rst_n = 1'b0;
    reset_time = $realtime;
    #1ps;
    check_off("1 ps after reset");
    if (t !== 3'b100) note($sformatf("t=%b 1 ps after reset", t));
    if (pd_rise_time != reset_time) note($sformatf("pd rose at %.3f ns, reset at %.3f ns", pd_rise_time, reset_time));
    if (rdy_fall_time != reset_time) note($sformatf("rdy fell at %.3f ns, reset at %.3f ns", rdy_fall_time, reset_time));
    repeat (5) begin
      @(posedge clk);
      #1;
      check_off("during reset");
      if (t !== 3'b100) note($sformatf("t=%b during reset", t));
    end

    // release with en high
    trim = code;
    #9 rst_n = 1'b1;
    release_edge = 0;
    for (int n = 1; n <= 20 && release_edge == 0; n++) begin
      @(posedge clk);
      #1;
      if (rdy === 1'b1) release_edge = n;
    end
    if (release_edge != 4 + pre_cycles + wake_cycles)
      note($sformatf("rdy on edge %0d after the release, expected %0d", release_edge, 4 + pre_cycles + wake_cycles));
    if (t !== code) note($sformatf("t=%b after the release, trim %b", t, code));
    mid_cycle();
    drop_en("after the release");
    stay_off(4, "after en fell");
    finish_case("reset_while_on");
  endtask

  // nothing moves in OFF, and no clock inside the block runs
  task automatic case_off_quiet();
    int held, synced, wake_edges, block_edges;
    logic [2:0] t_before;
    mid_cycle();
    en = 1'b0;
    t_before = t;
    trim = ~t;
    held = held_changes;
    synced = sync_changes;
    wake_edges = wake_clk_edges;
    block_edges = block_clk_edges;
    repeat (64) @(posedge clk);
    #1;
    if (held_changes != held) note($sformatf("%0d changes in 64 cycles with en low", held_changes - held));
    if (sync_changes != synced) note($sformatf("synchroniser moved %0d times with en low", sync_changes - synced));
`ifndef GATE_LEVEL
    if (wake_clk_edges != wake_edges) note($sformatf("wake_clk rose %0d times in 64 cycles with en low", wake_clk_edges - wake_edges));
    if (block_clk_edges != block_edges) note($sformatf("block_clk rose %0d times in 64 cycles with en low", block_clk_edges - block_edges));
`endif

    // two edges with en high move the synchroniser only
    #9 en = 1'b1;
    @(posedge clk);
    #1;
`ifndef GATE_LEVEL
    if (chip.dut.en_sync !== 2'b01) note($sformatf("synchroniser %b after one edge", chip.dut.en_sync));
`endif
    @(posedge clk);
    #1;
`ifndef GATE_LEVEL
    if (chip.dut.en_sync !== 2'b11) note($sformatf("synchroniser %b after two edges", chip.dut.en_sync));
    if (chip.dut.count !== '0) note($sformatf("count=%0d in OFF", chip.dut.count));
`endif
    if (held_changes != held) note($sformatf("%0d other changes before en was seen", held_changes - held));
    #9 en = 1'b0;
    stay_off(4, "after en fell");
    if (held_changes != held) note($sformatf("%0d changes in all", held_changes - held));
    if (t !== t_before) note($sformatf("t moved from %b to %b", t_before, t));
    if (wake_clk_edges != wake_edges) note($sformatf("wake_clk rose %0d times in OFF", wake_clk_edges - wake_edges));
    finish_case("off_quiet");
  endtask

  initial begin
    done = 1'b0;
    failures = 0;
`ifdef GATE_LEVEL
    // the defaults of rtl/cahow_ctrl.sv, which a netlist no longer carries
    pre_cycles = 2;
    wake_cycles = 4;
`else
    pre_cycles = chip.dut.PRE_CYCLES;
    wake_cycles = chip.dut.WAKE_CYCLES;
`endif
    label = $sformatf("pre%0d", pre_cycles);
    wait (start);
    $display("%s: PRE_CYCLES = %0d, WAKE_CYCLES = %0d", label, pre_cycles, wake_cycles);

    case_reset();
    case_wake(500, 3'b011);
    case_wake(5000, 3'b110);
    case_wake(12300, 3'b001);
    case_wake(15625, 3'b111);
    case_wake(24000, 3'b010);
    case_wake(30750, 3'b101);
    if (pre_cycles > 0) case_drop_in_precharge();
    else $display("SKIP %s.drop_in_precharge: PRE_CYCLES is 0", label);
    case_drop_in_count();
    case_short_pulse();
    case_clock_stop(pre_cycles + wake_cycles + 2, "clock_stop_on");
    case_clock_stop(pre_cycles + 2, "clock_stop_in_count");
    case_toggle_without_clock();
    case_trim_while_on();
    case_reset_while_on();
    case_off_quiet();

    // t against pd over the whole run
    if (t_moves_powered != 0) note($sformatf("t moved %0d times with pd low:%s", t_moves_powered, t_moves_seen));
    finish_case("t_held_while_powered");

    clock_running = 1'b0;
    done = 1'b1;
  end

endmodule

module cahow_ctrl_tb;

  logic start_default = 1'b0;
  logic start_no_precharge = 1'b0;
  logic done_default, done_no_precharge;
  int failures_default, failures_no_precharge;

  cahow_ctrl_bench defaults (.start(start_default), .done(done_default), .failures(failures_default));

`ifdef GATE_LEVEL
  assign done_no_precharge = 1'b1;
  assign failures_no_precharge = 0;
`else
  cahow_ctrl_bench #(.PRE_OVERRIDE(0)) no_precharge (
    .start(start_no_precharge), .done(done_no_precharge), .failures(failures_no_precharge)
  );
`endif

  initial begin
    start_default = 1'b1;
    wait (done_default);
    start_no_precharge = 1'b1;
    wait (done_no_precharge);
    $display("ctrl_failures = %0d", failures_default + failures_no_precharge);
    $finish;
  end

  // stop a run that hangs
  initial begin
    #1ms;
    $display("FAIL watchdog: the cases did not finish in 1 ms");
    $display("ctrl_failures = %0d", failures_default + failures_no_precharge + 1);
    $finish;
  end

endmodule
