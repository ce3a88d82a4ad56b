`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD = 1000.0;
  localparam int SETTLE = 16;

  logic       tck = 1'b0;
  logic       trst_n;
  logic       test_en;
  logic       flag_hi, flag_lo;
  logic [2:0] sink_en;
  logic       win_en, check, mux_sel, tdo, done;
  logic [15:0] tsel;

  // the fuses drive TRIM from time 0, as at power-up; an unprogrammed part reads 0
  wire  [3:0] trim = 4'b0000;

  int unknown_outputs = 0;
  int unfinished_runs = 0;
  int samples = 0;
  bit watching = 1'b0;

  gulvo_logic #(.SETTLE(SETTLE)) logic_top (
    .TCK(tck), .TRST_N(trst_n), .TEST_EN(test_en), .FLAG_HI(flag_hi), .FLAG_LO(flag_lo), .TRIM(trim),
    .SINK_EN(sink_en), .WIN_EN(win_en), .CHECK(check), .MUX_SEL(mux_sel), .TDO(tdo), .DONE(done),
    .TSEL(tsel)
  );

  // a working window detector on a good part
  assign flag_hi = check;
  assign flag_lo = check;

  always #(PERIOD / 2) tck = ~tck;

  // every output of the sequencer and the trim decoder on both TCK edges, 1 ns after the edge
  always @(tck) begin
    #1;
    if (watching) begin
      samples++;
      if (^{sink_en, win_en, check, mux_sel, tdo, done, tsel} === 1'bx) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("unknown output at %0t ns: sink_en %b win_en %b check %b mux_sel %b tdo %b done %b tsel %b",
                   $time, sink_en, win_en, check, mux_sel, tdo, done, tsel);
      end
    end
  end

  // Reset is released at a phase after the last rising edge of TCK, by the pin given.
  task automatic release_at(input real phase, input bit by_test_enable);
    trst_n  = 1'b0;
    test_en = 1'b0;
    @(posedge tck);
    @(posedge tck);
    if (by_test_enable) trst_n = 1'b1;
    else                test_en = 1'b1;
    @(posedge tck);
    if (phase > 0.0) #(phase);
    if (by_test_enable) test_en = 1'b1;
    else                trst_n = 1'b1;

    fork : run
      begin
        wait (done === 1'b1);
        repeat (3) @(posedge tck);
      end
      begin
        repeat (4 * (SETTLE + 2) + 20) @(posedge tck);
        unfinished_runs++;
        $display("no DONE after release at phase %0.1f ns", phase);
      end
    join_any
    disable run;
  endtask

  real phases[] = '{0.0, 0.001, 1.0, 250.0, 499.999, 500.0, 500.001, 750.0, 999.0, 999.999};

  // The pins start unknown and fall at 1 ns, as at power-up, so the asynchronous reset sees an
  // edge. Outputs are watched from then on.
  initial begin
    #1;
    trst_n  = 1'b0;
    test_en = 1'b0;
    #1;
    watching = 1'b1;
    foreach (phases[index]) begin
      release_at(phases[index], 1'b0);
      release_at(phases[index], 1'b1);
    end
    $display("samples = %0d", samples);
    $display("unfinished_runs = %0d", unfinished_runs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
