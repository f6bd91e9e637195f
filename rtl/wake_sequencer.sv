// Holds the level shifter for a pin-set number of clock cycles after power-down or rail loss ends.
module wake_sequencer (
  input  logic       CLK,
  input  logic       PD,
  input  logic       RAIL_OK,
  input  logic [5:0] WAKE_COUNT,
  output logic       HOLD
);

  logic       reset;
  logic       sync_first;
  logic       sync_second;
  logic [5:0] count;
  logic [5:0] limit;

  assign reset = PD | ~RAIL_OK;

  // COUNT LIMIT
  always_comb begin
    if (WAKE_COUNT == 6'd0)
      limit = 6'd32;
    else if (WAKE_COUNT < 6'd26)
      limit = 6'd26;
    else
      limit = WAKE_COUNT;
  end

  // RESET SYNCHRONISER
  always_ff @(posedge CLK or posedge reset) begin
    if (reset) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
    end
  end

  // COUNTER AND HOLD
  // The counter starts on the edge after sync_second rises, so HOLD falls on
  // edge limit + 3 counted from the first edge that sees the released reset.
  always_ff @(posedge CLK or posedge reset) begin
    if (reset) begin
      count <= 6'd0;
      HOLD  <= 1'b1;
    end else if (sync_second && HOLD) begin
      count <= count + 6'd1;
      if (count == limit)
        HOLD <= 1'b0;
    end
  end

endmodule
