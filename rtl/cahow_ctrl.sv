// cahow-front power-down and wake-up control

`timescale 1ns / 1ps

// rdy rises on the (4 + PRE_CYCLES + WAKE_CYCLES)th rising clk edge after en rises (10 with the
// defaults), which is 3 + PRE_CYCLES + WAKE_CYCLES to 4 + PRE_CYCLES + WAKE_CYCLES cycles after
// en, depending on en's phase. The edges are two in the synchroniser, ARM, pd low, then the counts.
module cahow_ctrl #(
  // Set when the wake bench's slowest case, slow_cold at bias code 0 on the extracted core,
  // settled 130.7 ns after pd fell, where six cycles (187.5 ns) left 56.8 ns and five would have
  // left 25.5 ns, under one cycle of margin. With the code's units on F it settles in 104.1 ns
  // (90.6 ns at the default code, datasheet run at d0f4e72), so six cycles leave 83.4 ns. The
  // count is kept, so that rdy stays on the tenth edge that the port promises.
  parameter int PRE_CYCLES = 2,
  parameter int WAKE_CYCLES = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [2:0] trim,
  output logic       pd,
  output logic       pre,
  output logic [2:0] t,
  output logic       rdy
);

  typedef enum logic [2:0] {OFF, ARM, PRECHARGE, WAKE, ON} state_t;

  // counter width
  localparam int COUNT_MAX = PRE_CYCLES > WAKE_CYCLES ? PRE_CYCLES : WAKE_CYCLES;
  localparam int COUNT_BITS = COUNT_MAX > 2 ? $clog2(COUNT_MAX) : 1;
  localparam logic [COUNT_BITS-1:0] PRE_LAST = COUNT_BITS'(PRE_CYCLES > 0 ? PRE_CYCLES - 1 : 0);
  localparam logic [COUNT_BITS-1:0] WAKE_LAST = COUNT_BITS'(WAKE_CYCLES - 1);

  // reject a count that the state machine cannot run
  if (PRE_CYCLES < 0) begin : bad_pre_cycles
    $error("cahow_ctrl: PRE_CYCLES = %0d, must be at least 0", PRE_CYCLES);
  end
  if (WAKE_CYCLES < 1) begin : bad_wake_cycles
    $error("cahow_ctrl: WAKE_CYCLES = %0d, must be at least 1", WAKE_CYCLES);
  end

  state_t state;
  logic [COUNT_BITS-1:0] count;
  logic [1:0] en_sync;
  logic run;
  logic en_seen;
  logic run_n;
  logic block_clk;
  logic wake_clk;

  // clear on either input low, with no clock
  assign run = rst_n & en;
  assign run_n = ~run;
  assign en_seen = en_sync[1];

  // hold the clock while off and once ready
  // The logic shares VCC with the amplifier, so a 32 MHz clock that runs on any register, or
  // inside a latch-based gate, costs the off state. A static OR holds block_clk high while en or
  // rst_n is low and from rdy on, and then nothing inside the block toggles. rdy rises just
  // after a rising edge, while clk is high, so the OR passes no glitch. A release of run while
  // clk is low gives a short low pulse, which only the synchroniser sees, since the wake gate
  // is shut until en is seen.
  sg13g2_or3_1 hold_gate (.A(clk), .B(rdy), .C(run_n), .X(block_clk));

  // gate the state machine's clock with the kit's latch-based cell
  // The gate opens once the synchroniser has seen en. Its latch is open while block_clk is low,
  // so an enable that moves after a rising edge passes or stops the next edge whole.
  sg13g2_lgcp_1 wake_gate (.CLK(block_clk), .GATE(en_seen && !rdy), .GCLK(wake_clk));

  // synchronise the release of run
  always_ff @(posedge block_clk or negedge run) begin
    if (!run) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], 1'b1};
  end

  // sequence the wake
  // Every register here holds its cleared value in OFF, so the asynchronous release of run
  // cannot upset it even when it lands on a clock edge.
  always_ff @(posedge wake_clk or negedge run) begin
    if (!run) begin
      state <= OFF;
      count <= '0;
      pd <= 1'b1;
      pre <= 1'b0;
      rdy <= 1'b0;
    end else begin
      case (state)
        OFF: begin
          if (en_seen) state <= ARM;
        end
        ARM: begin
          pd <= 1'b0;
          if (PRE_CYCLES > 0) begin
            state <= PRECHARGE;
            pre <= 1'b1;
            count <= PRE_LAST;
          end else begin
            state <= WAKE;
            count <= WAKE_LAST;
          end
        end
        PRECHARGE: begin
          if (count == '0) begin
            state <= WAKE;
            pre <= 1'b0;
            count <= WAKE_LAST;
          end else begin
            count <= count - 1'b1;
          end
        end
        WAKE: begin
          if (count == '0) begin
            state <= ON;
            rdy <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end
        end
        default: ;
      endcase
    end
  end

  // load the bias code one edge ahead of pd low
  // When en drops on the loading edge, t can settle to either code. pd is already high then,
  // so the T pins do not matter until the next wake loads them again.
  always_ff @(posedge wake_clk or negedge rst_n) begin
    if (!rst_n) t <= 3'b100;
    else if (state == OFF && en_seen) t <= trim;
  end

endmodule
