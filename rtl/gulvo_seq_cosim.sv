`timescale 1ns / 1ps

// The pins travel as one vector each way because vlnggen reorders the ports of the top
// module. Element 0 of a d_cosim port list is the vector's most significant bit.
module gulvo_seq_cosim #(
  parameter int SETTLE = 16
) (
  input  logic [4:0] pins_in,
  output logic [7:0] pins_out
);

  logic [2:0] sink_enable;
  logic       window_enable;
  logic       check;
  logic       mux_select;
  logic       test_data_out;
  logic       done;

  gulvo_seq #(.SETTLE(SETTLE)) sequencer (
    .TCK     (pins_in[4]),
    .TRST_N  (pins_in[3]),
    .TEST_EN (pins_in[2]),
    .FLAG_HI (pins_in[1]),
    .FLAG_LO (pins_in[0]),
    .SINK_EN (sink_enable),
    .WIN_EN  (window_enable),
    .CHECK   (check),
    .MUX_SEL (mux_select),
    .TDO     (test_data_out),
    .DONE    (done)
  );

  assign pins_out = {sink_enable[0], sink_enable[1], sink_enable[2],
                     window_enable, check, mux_select, test_data_out, done};

endmodule
