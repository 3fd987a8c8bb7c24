// Self-checking testbench of zcs_search against a threshold plant
`timescale 1ns / 1ps

module tb_zcs_search;

  logic       ready = 1'b0;
  logic       up = 1'b0;
  logic       rstn;
  logic [5:0] d;

  int failures = 0;
  int unknown_outputs = 0;
  bit reset_seen = 1'b0;

  zcs_search dut (
      .ready(ready),
      .up   (up),
      .rstn (rstn),
      .d    (d)
  );

  // unknown outputs after the first reset release
  always @(rstn) if (rstn) reset_seen = 1'b1;

  always @(d or rstn) begin
    #0;
    if (reset_seen && $isunknown(d)) begin
      unknown_outputs++;
      if (unknown_outputs <= 10) $display("unknown output d = %b at %0t ns", d, $time);
    end
  end

  // A comparator cycle. UP is set before READY rises and held until after it
  // falls, as the comparator does, and READY is a 20 ns pulse.
  task automatic cycle(input logic up_value);
    up = up_value;
    #100 ready = 1'b1;
    #20 ready = 1'b0;
    #100;
  endtask

  // plant: t2 is too short while the code is below the target
  task automatic plant_cycle(input int target);
    cycle(int'(d) < target);
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL %s (d = %0d at %0t ns)", what, d, $time);
    end
  endtask

  task automatic apply_reset();
    #50 rstn = 1'b0;
    #50 check(d === 6'd32, "code 32 while reset is held");
    rstn = 1'b1;
    #50 check(d === 6'd32, "code 32 after reset release");
  endtask

  // The search keeps a bit while code < target, so it ends on the largest code
  // below the target: target - 1, or 0 when the target is 0.
  function automatic int search_result(input int target);
    return target == 0 ? 0 : target - 1;
  endfunction

  function automatic bit near_boundary(input int code, input int target);
    int low = target == 0 ? 0 : target - 1;
    int high = target == 64 ? 63 : target;
    return code >= low && code <= high;
  endfunction

  task automatic search_and_track(input int target);
    int previous, expected;
    logic up_value;

    apply_reset();
    for (int i = 0; i < 6; i++) plant_cycle(target);
    check(int'(d) == search_result(target), $sformatf("search to target %0d", target));

    for (int i = 0; i < 20; i++) begin
      previous = int'(d);
      up_value = previous < target;
      expected = up_value ? (previous == 63 ? 63 : previous + 1) : (previous == 0 ? 0 : previous - 1);
      cycle(up_value);
      check(int'(d) == expected, $sformatf("tracking step at target %0d", target));
      check(near_boundary(int'(d), target), $sformatf("tracking near target %0d", target));
    end
  endtask

  initial begin
    // every target, including both ends of the range
    for (int target = 0; target <= 64; target++) search_and_track(target);

    // saturation with the plant pinned at each end
    apply_reset();
    for (int i = 0; i < 80; i++) cycle(1'b1);
    check(d === 6'd63, "saturation at 63");
    apply_reset();
    for (int i = 0; i < 80; i++) cycle(1'b0);
    check(d === 6'd0, "saturation at 0");

    // tracking after the target moves, from every searched code to every target
    for (int start = 0; start <= 64; start++) begin
      for (int target = 0; target <= 64; target++) begin
        int distance;
        search_and_track(start);
        distance = int'(d) > target ? int'(d) - target : target - int'(d);
        for (int i = 0; i < distance + 1; i++) plant_cycle(target);
        check(near_boundary(int'(d), target), $sformatf("target moved from %0d to %0d", start, target));
      end
    end

    // UP is taken at the rising edge only
    apply_reset();
    up = 1'b1;
    #100 ready = 1'b1;
    #5 up = 1'b0;
    #15 ready = 1'b0;
    #100 check(d === 6'd48, "UP taken at the rising edge of READY");

    // asynchronous reset in the middle of a search
    for (int i = 0; i < 3; i++) cycle(1'b0);
    rstn = 1'b0;
    #1 check(d === 6'd32, "asynchronous reset without READY");
    #50 rstn = 1'b1;

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0) $fatal(1, "zcs_search bench failed");
    $finish;
  end

endmodule
