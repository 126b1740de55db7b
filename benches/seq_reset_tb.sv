`timescale 1ns / 1ps

module seq_reset_tb;

  localparam realtime HALF_PERIOD = 25ns;
  localparam int HOLD_CYCLES = 5;
  localparam int AWAKE_CYCLES = 40;
  localparam int OFF_CYCLES = 3;

  // the bench drives no initial value by declaration, because an initialiser makes no event
  // and the flops would miss the falling clear
  logic clk;
  logic rst_n_held, en_held;
  logic rst_n_off, en_off;

  logic [6:0] outputs_held;
  logic [6:0] outputs_off;

  // one sequencer held in reset with en high, one held off by en alone; each sees the clock
  // through the and2 gate of the macro, so the second gets no edge until en rises
  storvga_seq by_reset (
    .clk     (clk & en_held),
    .rst_n   (rst_n_held),
    .en      (en_held),
    .bias_en (outputs_held[6]),
    .fast    (outputs_held[5:2]),
    .mute    (outputs_held[1]),
    .ready   (outputs_held[0])
  );

  storvga_seq by_enable (
    .clk     (clk & en_off),
    .rst_n   (rst_n_off),
    .en      (en_off),
    .bias_en (outputs_off[6]),
    .fast    (outputs_off[5:2]),
    .mute    (outputs_off[1]),
    .ready   (outputs_off[0])
  );

  function automatic int unknown_bits(logic [6:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 7; bit_index++) begin
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) count++;
    end
    return count;
  endfunction

  int unknown_held;
  int unknown_awake;
  int unknown_after;
  int samples;

  task automatic sample(inout int count);
    @(negedge clk);
    count += unknown_bits(outputs_held) + unknown_bits(outputs_off);
    samples++;
  endtask

  // 20 MHz
  initial begin
    clk <= 1'b0;
    forever #HALF_PERIOD clk = ~clk;
  end

  // nonblocking at time zero, so the clear falls once every flop waits on it
  initial begin
    rst_n_held <= 1'b0;
    en_held    <= 1'b1;
    rst_n_off  <= 1'b1;
    en_off     <= 1'b0;
  end

  initial begin
    unknown_held = 0;
    unknown_awake = 0;
    unknown_after = 0;
    samples = 0;

    repeat (HOLD_CYCLES - 1) @(negedge clk);
    sample(unknown_held);

    // release away from the clock edges
    #10ns;
    rst_n_held = 1'b1;
    en_off = 1'b1;
    repeat (AWAKE_CYCLES) sample(unknown_awake);

    #10ns;
    en_held = 1'b0;
    en_off = 1'b0;
    repeat (OFF_CYCLES - 1) @(negedge clk);
    sample(unknown_after);

    $display("unknown bits in reset: %0d, awake: %0d, after en fell: %0d, over %0d samples of 14 outputs",
             unknown_held, unknown_awake, unknown_after, samples);
    $display("unknown_outputs = %0d", unknown_held + unknown_awake + unknown_after);
    $finish;
  end

endmodule
