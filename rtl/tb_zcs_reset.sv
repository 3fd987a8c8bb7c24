// Reset test of zcs_search: no output bit may be unknown once reset has been asserted
`timescale 1ns / 1ps

module tb_zcs_reset;

  // everything starts unknown, as at power-up
  logic       ready;
  logic       up;
  logic       rstn;
  logic [5:0] d;

  int seed = 20261222;
  int unknown_outputs = 0;
  int checks = 0;
  bit reset_seen = 1'b0;

  zcs_search dut (
      .ready(ready),
      .up   (up),
      .rstn (rstn),
      .d    (d)
  );

  always @(negedge rstn) reset_seen = 1'b1;

  task automatic sample(input string when);
    checks++;
    if ($isunknown(d)) begin
      unknown_outputs++;
      if (unknown_outputs <= 10) $display("unknown output d = %b %s, at %0t ns", d, when, $time);
    end
  endtask

  // every output change after reset, wherever it falls
  always @(d) if (reset_seen) begin
    #0 sample("on a change");
  end

  // READY pulses with UP from a fixed-seed sequence
  task automatic pulses(input int count);
    for (int i = 0; i < count; i++) begin
      up = $random(seed) & 1;
      #100 ready = 1'b1;
      #20 ready = 1'b0;
      #100 sample("after a READY pulse");
    end
  endtask

  initial begin
    // power-up: inputs unknown, then reset falls while READY and UP are still unknown
    #10 rstn = 1'b0;
    #10 sample("with reset held and READY unknown");
    ready = 1'b0;
    #10 sample("with reset held");
    rstn = 1'b1;
    #10 sample("after reset release");
    pulses(40);

    // reset again in the middle of a search, once with READY high
    pulses(3);
    up = 1'b1;
    #100 ready = 1'b1;
    #5 rstn = 1'b0;
    #5 sample("reset asserted with READY high");
    #10 ready = 1'b0;
    #10 rstn = 1'b1;
    #10 sample("after the second release");
    pulses(10);

    // UP unknown while READY stays low changes nothing
    up = 1'bx;
    #200 sample("UP unknown, no READY");

    $display("reset checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
