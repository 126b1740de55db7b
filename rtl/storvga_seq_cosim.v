// d_cosim lists vector bits msb first: [clk rst_n en] in, [bias_en fast4 fast3 fast2 fast1 mute ready] out
module storvga_seq_cosim (
  input  logic [2:0] inputs,
  output logic [6:0] outputs
);

  storvga_seq sequencer (
    .clk     (inputs[2]),
    .rst_n   (inputs[1]),
    .en      (inputs[0]),
    .bias_en (outputs[6]),
    .fast    (outputs[5:2]),
    .mute    (outputs[1]),
    .ready   (outputs[0])
  );

endmodule
