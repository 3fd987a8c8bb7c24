// ZCS t2 search. Each rising edge of READY takes the comparator's UP, which is
// high when t2 was too short, and updates the t2 code d. From code 32 after reset
// the first six edges decide one bit each, from bit 5 down, by successive
// approximation; after that the code tracks one step an edge, saturating at 0 and 63.
`timescale 1ns / 1ps

module zcs_search (
    input  logic       ready,
    input  logic       up,
    input  logic       rstn,
    output logic [5:0] d
);

  // one-hot trial bit, all zero once tracking
  logic [5:0] trial;

  always_ff @(posedge ready or negedge rstn) begin
    if (!rstn) begin
      d     <= 6'd32;
      trial <= 6'b100000;
    end else if (trial != '0) begin
      d     <= (up ? d : d & ~trial) | (trial >> 1);
      trial <= trial >> 1;
    end else if (up) begin
      if (d != 6'd63) d <= d + 6'd1;
    end else begin
      if (d != 6'd0) d <= d - 6'd1;
    end
  end

endmodule
