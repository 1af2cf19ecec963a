// Wakes the front end from power-down and raises READY after a fixed count of clocks.
module sequencer #(
  parameter int unsigned READY_COUNT = 46  // clocks from BIAS_EN to READY, 5.75 us at 8 MHz
) (
  input  logic CLK,
  input  logic PD,       // power-down, active high, asynchronous
  output logic BIAS_EN,
  output logic READY
);

  // SYNCHRONISER
  // PD resets both flops at once; only its release passes through them.
  logic [1:0] awake_sync;

  always_ff @(posedge CLK or posedge PD) begin
    if (PD) awake_sync <= 2'b00;
    else    awake_sync <= {awake_sync[0], 1'b1};
  end

  assign BIAS_EN = awake_sync[1];

  // COUNT
  logic [5:0] count;
  logic       ready_q;

  always_ff @(posedge CLK or posedge PD) begin
    if (PD) begin
      count   <= '0;
      ready_q <= 1'b0;
    end else if (BIAS_EN && !ready_q) begin
      count   <= count + 6'd1;
      ready_q <= (count == 6'(READY_COUNT - 1));
    end
  end

  assign READY = ready_q;

endmodule
