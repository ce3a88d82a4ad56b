`timescale 1ns / 1ps

// Output trim decoder: TRIM[3:0] is the fuse code c in -8..+7, two's complement, and exactly one of the
// sixteen selects is high, TSEL[c + 8]. Unprogrammed fuses read 0, which selects TSEL[8], the middle tap.
// Each select compares the whole code, so an unknown or floating fuse bit shows as an unknown select in
// simulation rather than as a quiet default.
module gulvo_trim (
  input  logic [3:0]  TRIM,
  output logic [15:0] TSEL
);

  assign TSEL[0]  = TRIM == 4'b1000;  // -8
  assign TSEL[1]  = TRIM == 4'b1001;  // -7
  assign TSEL[2]  = TRIM == 4'b1010;  // -6
  assign TSEL[3]  = TRIM == 4'b1011;  // -5
  assign TSEL[4]  = TRIM == 4'b1100;  // -4
  assign TSEL[5]  = TRIM == 4'b1101;  // -3
  assign TSEL[6]  = TRIM == 4'b1110;  // -2
  assign TSEL[7]  = TRIM == 4'b1111;  // -1
  assign TSEL[8]  = TRIM == 4'b0000;  //  0, unprogrammed fuses
  assign TSEL[9]  = TRIM == 4'b0001;  // +1
  assign TSEL[10] = TRIM == 4'b0010;  // +2
  assign TSEL[11] = TRIM == 4'b0011;  // +3
  assign TSEL[12] = TRIM == 4'b0100;  // +4
  assign TSEL[13] = TRIM == 4'b0101;  // +5
  assign TSEL[14] = TRIM == 4'b0110;  // +6
  assign TSEL[15] = TRIM == 4'b0111;  // +7

endmodule
