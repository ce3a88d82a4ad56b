`timescale 1ns / 1ps

// The routed netlist is the flat logic top (sequencer and trim decoder) with no parameters: the flow builds
// the RTL's default SETTLE, so a bench that asks for another value stops here rather than timing steps that
// the netlist does not have. Each bench instantiates one of the three modules below, and is compiled with
// itself as the only root, so the other two are not elaborated.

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

  initial if (SETTLE != 16) $fatal(1, "the routed netlist is built with SETTLE = 16, not %0d", SETTLE);

  gulvo_logic_gates gates (
    .TCK(TCK), .TRST_N(TRST_N), .TEST_EN(TEST_EN), .FLAG_HI(FLAG_HI), .FLAG_LO(FLAG_LO), .TRIM(TRIM),
    .SINK_EN(SINK_EN), .WIN_EN(WIN_EN), .CHECK(CHECK), .MUX_SEL(MUX_SEL), .TDO(TDO), .DONE(DONE), .TSEL(TSEL)
  );

endmodule

// the sequencer's bench drives the netlist with TRIM at 0 and leaves the selects open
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

  gulvo_logic_gates gates (
    .TCK(TCK), .TRST_N(TRST_N), .TEST_EN(TEST_EN), .FLAG_HI(FLAG_HI), .FLAG_LO(FLAG_LO), .TRIM(4'b0000),
    .SINK_EN(SINK_EN), .WIN_EN(WIN_EN), .CHECK(CHECK), .MUX_SEL(MUX_SEL), .TDO(TDO), .DONE(DONE), .TSEL()
  );

endmodule

// the decoder's bench drives the netlist with the sequencer held in reset and leaves its outputs open
module gulvo_trim (
  input  logic [3:0]  TRIM,
  output logic [15:0] TSEL
);

  gulvo_logic_gates gates (
    .TCK(1'b0), .TRST_N(1'b0), .TEST_EN(1'b0), .FLAG_HI(1'b0), .FLAG_LO(1'b0), .TRIM(TRIM),
    .SINK_EN(), .WIN_EN(), .CHECK(), .MUX_SEL(), .TDO(), .DONE(), .TSEL(TSEL)
  );

endmodule
