module storvga_seq #(
  parameter int GROUPS   = 4,
  parameter int MUTE_END = 6,
  // gated clock cycle at which each fast group drops out, a byte each with group 1 lowest;
  // the drops start late because the integrator common mode needs about 1 us after mute to
  // settle. Icarus reads no array parameter, so the table is one flat vector
  parameter logic [8*GROUPS-1:0] GEAR_END = {8'd28, 8'd26, 8'd24, 8'd21},
  parameter int READY_AT = 30
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              en,
  output logic              bias_en,
  output logic [GROUPS-1:0] fast,
  output logic              mute,
  output logic              ready
);

  localparam int WIDTH = $clog2(READY_AT + 2);

  // table order
  if (MUTE_END < 1 || int'(GEAR_END[7:0]) <= MUTE_END || READY_AT <= int'(GEAR_END[8*GROUPS-1 -: 8])) begin : g_order
    $error("storvga_seq needs 0 < MUTE_END < GEAR_END[0] and GEAR_END[GROUPS-1] < READY_AT");
  end
  for (genvar group = 1; group < GROUPS; group++) begin : g_gears
    if (GEAR_END[8*group +: 8] <= GEAR_END[8*(group-1) +: 8]) begin : g_rising
      $error("storvga_seq needs GEAR_END in rising order");
    end
  end

  // every flop clears at once when either input falls
  logic clear_n;
  assign clear_n = rst_n & en;

  // release of the clear is synchronised, the other flops hold 0 until armed
  logic [1:0] sync;
  logic       armed;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) sync <= 2'b00;
    else          sync <= {sync[0], 1'b1};
  end

  assign armed = sync[1];

  // wake counter, cycle 0 is the first edge with armed high
  logic [WIDTH-1:0]  cycle;
  logic [WIDTH-1:0]  next_cycle;
  logic [GROUPS-1:0] next_fast;

  assign next_cycle = cycle + 1'b1;

  always_comb begin
    for (int group = 0; group < GROUPS; group++) begin
      next_fast[group] = next_cycle < WIDTH'(GEAR_END[8*group +: 8]);
    end
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      cycle   <= '0;
      bias_en <= 1'b0;
      fast    <= '0;
      mute    <= 1'b0;
      ready   <= 1'b0;
    end else if (bias_en) begin
      if (!ready) cycle <= next_cycle;
      fast  <= next_fast;
      mute  <= next_cycle < WIDTH'(MUTE_END);
      ready <= next_cycle >= WIDTH'(READY_AT);
    end else if (armed) begin
      bias_en <= 1'b1;
      fast    <= '1;
      mute    <= 1'b1;
    end
  end

endmodule
