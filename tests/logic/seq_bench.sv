`timescale 1ns / 1ps

// Behavioural regulator and window detector around the sequencer. VOUT steps to a new level
// a few microseconds after each code change, after a dip below the window, and the flags
// follow through the comparators' response time.
module regulator_model #(
  parameter real VREF = 0.45,
  parameter real SETTLE_NS = 4000.0,
  parameter real RESPONSE_NS = 2000.0
) (
  input  logic [2:0] sink_en,
  input  logic       win_en,
  input  logic       check,
  input  int         fault,
  output logic       flag_hi,
  output logic       flag_lo
);

  localparam int GOOD = 0;
  localparam int DEAD_COMPARATOR = 1;
  localparam int LOW_AT_HIGH_CODE = 2;
  localparam int HIGH_FLAG_STUCK = 3;

  real vout = 0.9;
  real target;
  logic above, below;

  // load regulation of a few millivolts, and a dip while the loop catches each step
  always @(sink_en or fault) begin
    target = 0.902 - (sink_en[0] ? 0.0003 : 0.0) - (sink_en[1] ? 0.001 : 0.0)
                   - (sink_en[2] ? 0.004 : 0.0);
    if (fault == LOW_AT_HIGH_CODE && sink_en[2]) target = 0.840;
    vout = sink_en != 3'b000 ? 0.830 : 0.970;
    #(SETTLE_NS) vout = target;
  end

  // taps 17 and 19 of 36 against VREF; CHECK swaps them, so both flags rise in the window
  always @* begin
    if (!check) begin
      above = vout * 17.0 / 36.0 > VREF;
      below = vout * 19.0 / 36.0 < VREF;
    end else begin
      above = vout * 19.0 / 36.0 > VREF;
      below = vout * 17.0 / 36.0 < VREF;
    end
  end

  always @* begin
    if (!win_en || fault == DEAD_COMPARATOR) begin
      flag_hi <= #(RESPONSE_NS) 1'b0;
      flag_lo <= #(RESPONSE_NS) 1'b0;
    end else begin
      flag_hi <= #(RESPONSE_NS) above || fault == HIGH_FLAG_STUCK;
      flag_lo <= #(RESPONSE_NS) below;
    end
  end

endmodule


module seq_bench;

  localparam real PERIOD = 1000.0;
  localparam int SETTLE = 16;
  localparam int STEP_CYCLES = SETTLE + 2;

  logic       tck = 1'b0;
  logic       trst_n;
  logic       test_en;
  logic       flag_hi, flag_lo;
  logic [2:0] sink_en;
  logic       win_en, check, mux_sel, tdo, done;
  int         fault;
  int         failures = 0;

  gulvo_seq #(.SETTLE(SETTLE)) sequencer (
    .TCK(tck), .TRST_N(trst_n), .TEST_EN(test_en), .FLAG_HI(flag_hi), .FLAG_LO(flag_lo),
    .SINK_EN(sink_en), .WIN_EN(win_en), .CHECK(check), .MUX_SEL(mux_sel), .TDO(tdo), .DONE(done)
  );

  regulator_model regulator (
    .sink_en(sink_en), .win_en(win_en), .check(check), .fault(fault),
    .flag_hi(flag_hi), .flag_lo(flag_lo)
  );

  always #(PERIOD / 2) tck = ~tck;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t ns (fault %0d): %s", $time, fault, message);
  endtask

  function automatic logic [5:0] outputs();
    return {sink_en, win_en, check, mux_sel};
  endfunction

  // mission mode: every output low with TEST_EN low, whatever TCK and TRST_N do
  task automatic check_mission_mode(input int cycles);
    repeat (cycles) begin
      @(negedge tck);
      if ({outputs(), tdo, done} !== '0) fail($sformatf("output high in mission mode: %b", {outputs(), tdo, done}));
    end
  endtask

  // One self-test from reset release to DONE. The step codes, their lengths and the frame on
  // TDO (sampled on the falling edge of TCK) are checked against the expected failing step.
  task automatic self_test(input int fault_setting, input int expected_step, input real release_phase);
    logic [5:0] expected [4];
    logic [4:0] frame;
    int         steps;
    int         cycles;

    expected = '{6'b000_1_1_0, 6'b001_1_0_0, 6'b010_1_0_0, 6'b100_1_0_0};
    fault = fault_setting;
    trst_n = 1'b0;
    test_en = 1'b0;
    check_mission_mode(3);
    test_en = 1'b1;
    @(posedge tck);
    #(release_phase);
    trst_n = 1'b1;

    wait ({sink_en, win_en, check, mux_sel} !== '0);
    steps = expected_step == 0 ? 4 : expected_step;
    for (int step = 0; step < steps; step++) begin
      if (outputs() !== expected[step])
        fail($sformatf("step %0d drives %b, expected %b", step + 1, outputs(), expected[step]));
      cycles = 0;
      while (outputs() === expected[step] && cycles < 4 * STEP_CYCLES) begin
        @(posedge tck);
        #1;
        cycles++;
      end
      if (cycles != STEP_CYCLES)
        fail($sformatf("step %0d lasted %0d cycles, expected %0d", step + 1, cycles, STEP_CYCLES));
    end

    if (outputs() !== 6'b000_0_0_1) fail($sformatf("after the steps the outputs are %b", outputs()));

    // frame
    @(negedge tck);
    if (tdo !== 1'b0) fail("TDO high before the start bit");
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      @(negedge tck);
      frame[bit_index] = tdo;
      if (done !== 1'b0) fail("DONE high during the frame");
    end
    if (frame !== {1'b1, expected_step == 0, 3'(expected_step)})
      fail($sformatf("frame %b, expected %b", frame, {1'b1, expected_step == 0, 3'(expected_step)}));

    @(negedge tck);
    if (done !== 1'b1 || tdo !== 1'b0 || outputs() !== 6'b000_0_0_1)
      fail($sformatf("after the frame: done %b tdo %b outputs %b", done, tdo, outputs()));
    repeat (5) begin
      @(negedge tck);
      if (done !== 1'b1 || tdo !== 1'b0) fail("DONE or TDO moved after the frame");
    end
    $display("fault %0d: frame %b", fault, frame);
  endtask

  // TEST_EN falls during the 5 mA code: every output must drop at once, not on a TCK edge
  task automatic abort_at_high_code();
    fault = 0;
    trst_n = 1'b0;
    test_en = 1'b0;
    @(posedge tck);
    test_en = 1'b1;
    trst_n = 1'b1;
    wait (sink_en === 3'b100);
    repeat (5) @(posedge tck);
    #(PERIOD / 4);
    test_en = 1'b0;
    #1;
    if ({outputs(), tdo, done} !== '0) fail($sformatf("outputs %b 1 ns after TEST_EN fell", {outputs(), tdo, done}));
    check_mission_mode(4);
  endtask

  initial begin
    #1;
    trst_n = 1'b0;
    test_en = 1'b0;
    fault = 0;
    check_mission_mode(4);

    // TCK and TRST_N toggled with TEST_EN low
    trst_n = 1'b1;
    check_mission_mode(4);

    self_test(regulator.GOOD, 0, 0.0);
    self_test(regulator.GOOD, 0, 500.0);
    self_test(regulator.DEAD_COMPARATOR, 1, 250.0);
    self_test(regulator.HIGH_FLAG_STUCK, 2, 999.0);
    self_test(regulator.LOW_AT_HIGH_CODE, 4, 750.0);
    abort_at_high_code();

    $display("failures = %0d", failures);
    $finish(0);
  end

  // a stuck sequence must not hang the bench
  initial begin
    #(2_000_000.0);
    fail("time-out");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
