`timescale 1ns / 1ps

// The whole circuit's logic, one block for the flow: the test sequencer and the output trim decoder,
// which share no signal.
module gulvo_logic #(
  parameter int SETTLE = 16
) (
  input  logic        TCK,
  input  logic        TRST_N,
  input  logic        TEST_EN,
  input  logic        FLAG_HI,
  input  logic        FLAG_LO,
  input  logic [3:0]  TRIM,
  output logic [2:0]  SINK_EN,
  output logic        WIN_EN,
  output logic        CHECK,
  output logic        MUX_SEL,
  output logic        TDO,
  output logic        DONE,
  output logic [15:0] TSEL
);

  gulvo_seq #(.SETTLE(SETTLE)) sequencer (
    .TCK     (TCK),
    .TRST_N  (TRST_N),
    .TEST_EN (TEST_EN),
    .FLAG_HI (FLAG_HI),
    .FLAG_LO (FLAG_LO),
    .SINK_EN (SINK_EN),
    .WIN_EN  (WIN_EN),
    .CHECK   (CHECK),
    .MUX_SEL (MUX_SEL),
    .TDO     (TDO),
    .DONE    (DONE)
  );

  gulvo_trim trim_decoder (
    .TRIM (TRIM),
    .TSEL (TSEL)
  );

endmodule
