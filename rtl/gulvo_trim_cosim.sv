`timescale 1ns / 1ps

// The pins travel as one vector each way because vlnggen reorders the ports of the top module.
// Element 0 of a d_cosim port list is the vector's most significant bit, so benches/trim.inc lists
// TRIM3 first and TSEL15 first.
module gulvo_trim_cosim (
  input  logic [3:0]  pins_in,
  output logic [15:0] pins_out
);

  gulvo_trim decoder (
    .TRIM (pins_in),
    .TSEL (pins_out)
  );

endmodule
