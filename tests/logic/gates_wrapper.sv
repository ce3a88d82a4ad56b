`timescale 1ns / 1ps

// The routed netlist has no parameters: the flow builds the RTL's default SETTLE, so a bench that asks for
// another value stops here rather than timing steps that the netlist does not have.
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

  initial if (SETTLE != 16) $fatal(1, "the routed netlist is built with SETTLE = 16, not %0d", SETTLE);

  gulvo_seq_gates gates (
    .TCK(TCK), .TRST_N(TRST_N), .TEST_EN(TEST_EN), .FLAG_HI(FLAG_HI), .FLAG_LO(FLAG_LO),
    .SINK_EN(SINK_EN), .WIN_EN(WIN_EN), .CHECK(CHECK), .MUX_SEL(MUX_SEL), .TDO(TDO), .DONE(DONE)
  );

endmodule
