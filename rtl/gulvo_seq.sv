`timescale 1ns / 1ps

module gulvo_seq #(
  parameter int SETTLE = 16
) (
  input  logic       TCK,
  input  logic       TRST_N,
  input  logic       TEST_EN,
  input  logic       FLAG_HI,
  input  logic       FLAG_LO,
  output logic [2:0] SINK_EN,
  output logic       WIN_EN,
  output logic       CHECK,
  output logic       MUX_SEL,
  output logic       TDO,
  output logic       DONE
);

  localparam int FRAME_BITS = 5;
  localparam int COUNT_BITS = $clog2(SETTLE + 2) > 3 ? $clog2(SETTLE + 2) : 3;

  // each step's code is its failing-step number in the frame
  typedef enum logic [2:0] {
    START     = 3'd0,
    DETECTOR  = 3'd1,
    CODE_LOW  = 3'd2,
    CODE_MID  = 3'd3,
    CODE_HIGH = 3'd4,
    SHIFT     = 3'd5,
    FINISHED  = 3'd6
  } state_t;

  // reset release
  // Reset is asserted at once by either pin and released two TCK edges later, so every
  // flip-flop leaves reset on the same edge.
  logic       reset_pins_n;
  logic [1:0] reset_sync;
  logic       reset_n;

  assign reset_pins_n = TRST_N & TEST_EN;

  always_ff @(posedge TCK or negedge reset_pins_n) begin
    if (!reset_pins_n) reset_sync <= '0;
    else               reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // flag synchronisers
  logic [1:0] high_sync;
  logic [1:0] low_sync;

  always_ff @(posedge TCK or negedge reset_n) begin
    if (!reset_n) begin
      high_sync <= '0;
      low_sync  <= '0;
    end else begin
      high_sync <= {high_sync[0], FLAG_HI};
      low_sync  <= {low_sync[0], FLAG_LO};
    end
  end

  // step control
  state_t                  state, state_next;
  logic [COUNT_BITS-1:0]   count, count_next;
  logic [FRAME_BITS-1:0]   frame, frame_next;
  logic                    tdo_next;
  logic                    settled;
  logic                    step_ok;
  logic                    frame_msb;

  assign frame_msb = frame[FRAME_BITS-1];
  // The first synchroniser flop captures the flags SETTLE cycles into a step, and the step
  // is judged two edges later.
  assign settled = count == COUNT_BITS'(SETTLE + 1);
  assign step_ok = state == DETECTOR ? (high_sync[1] & low_sync[1])
                                     : !(high_sync[1] | low_sync[1]);

  always_comb begin
    state_next     = state;
    count_next     = count + 1'b1;
    frame_next     = frame;
    tdo_next       = 1'b0;

    case (state)
      START: begin
        state_next = DETECTOR;
        count_next = '0;
      end

      DETECTOR, CODE_LOW, CODE_MID, CODE_HIGH: begin
        if (settled) begin
          count_next = '0;
          if (!step_ok || state == CODE_HIGH) begin
            state_next = SHIFT;
            frame_next = {1'b1, step_ok, step_ok ? 3'd0 : 3'(state)};
          end else begin
            state_next = state_t'(state + 3'd1);
          end
        end
      end

      // start bit, pass, failing step: one bit a TCK rising edge
      SHIFT: begin
        tdo_next   = frame_msb;
        frame_next = frame << 1;
        if (count == COUNT_BITS'(FRAME_BITS)) begin
          state_next = FINISHED;
          tdo_next   = 1'b0;
        end
      end

      default: begin
        state_next = FINISHED;
        count_next = count;
      end
    endcase
  end

  // outputs registered from the next state, so they never glitch
  always_ff @(posedge TCK or negedge reset_n) begin
    if (!reset_n) begin
      state     <= START;
      count     <= '0;
      frame     <= '0;
      TDO       <= 1'b0;
      SINK_EN   <= '0;
      WIN_EN    <= 1'b0;
      CHECK     <= 1'b0;
      MUX_SEL   <= 1'b0;
      DONE      <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      frame     <= frame_next;
      TDO       <= tdo_next;
      SINK_EN   <= {state_next == CODE_HIGH, state_next == CODE_MID, state_next == CODE_LOW};
      WIN_EN    <= state_next >= DETECTOR && state_next <= CODE_HIGH;
      CHECK     <= state_next == DETECTOR;
      MUX_SEL   <= state_next >= SHIFT;
      DONE      <= state_next == FINISHED;
    end
  end

endmodule
