`timescale 1ns / 1ps

// Self-checking bench of the output trim decoder: each of the sixteen codes in turn, from -8 to +7,
// must raise exactly one select, TSEL[code + 8], and hold every other select low. A code fails once
// however many of its selects are wrong. Only "name = number" lines go to standard output; the
// details of a failed code go to standard error.
module trim_bench;

  localparam int STDERR = 32'h8000_0002;

  logic [3:0]  trim;
  logic [15:0] tsel;
  int          codes = 0;
  int          failures = 0;

  gulvo_trim decoder (.TRIM(trim), .TSEL(tsel));

  // the count of selects at 1, and of selects that are neither 0 nor 1
  function automatic int count_high(input logic [15:0] selects);
    int high = 0;
    foreach (selects[index]) if (selects[index] === 1'b1) high++;
    return high;
  endfunction

  function automatic int count_unknown(input logic [15:0] selects);
    int unknown = 0;
    foreach (selects[index]) if (selects[index] !== 1'b0 && selects[index] !== 1'b1) unknown++;
    return unknown;
  endfunction

  initial begin
    for (int code = -8; code <= 7; code++) begin
      int expected;
      trim = 4'(code);
      #10;
      codes++;
      expected = code + 8;
      if (count_unknown(tsel) != 0 || count_high(tsel) != 1 || tsel[expected] !== 1'b1) begin
        failures++;
        $fdisplay(STDERR, "code %0d (TRIM %b): TSEL %b, expected only TSEL[%0d] high", code, trim, tsel,
                  expected);
      end
    end
    $display("codes = %0d", codes);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
