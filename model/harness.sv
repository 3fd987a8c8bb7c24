// Main-point run of the model: search, hold, and efficiency over the held cycles
`timescale 1ns / 1ps

module harness;

  real vep = 0.08, relec = 1e6, lind = 47e-6, resr = 2, fclk = 12.8, vdd = 0.9, cin = 1e-6, cdd = 200e-9;
  int t1_setting = 8, searching = 7, held = 5;

  logic clk = 0;
  logic search = 1;
  logic rstn = 1;
  logic ready, up;
  logic [5:0] d, code;

  real vin, vout, t1, t2, i_peak, i_off, e_electrode, e_out, e_control;
  real energy_in, energy_out, energy_control;

  mainboost_model dut (
      .clk, .t1_code(4'(t1_setting)), .t2_code(code),
      .vep, .relec, .lind, .resr, .cin, .cdd, .fclk, .vin_start(vep / 2), .vout_start(vdd),
      .ready, .up, .vin, .vout, .t1, .t2, .i_peak, .i_off, .e_electrode, .e_out, .e_control
  );

  zcs_search search_logic (.ready, .up, .rstn, .d);

  // latches, transparent while SEARCH is high
  always_latch if (search) code = d;

  initial begin
    real half;

    void'($value$plusargs("vep=%f", vep));
    void'($value$plusargs("relec=%f", relec));
    void'($value$plusargs("lind=%f", lind));
    void'($value$plusargs("resr=%f", resr));
    void'($value$plusargs("fclk=%f", fclk));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("cin=%f", cin));
    void'($value$plusargs("cdd=%f", cdd));
    void'($value$plusargs("t1_code=%d", t1_setting));
    void'($value$plusargs("searching=%d", searching));
    void'($value$plusargs("held=%d", held));
    half = 0.5e9 / fclk;

    // the reset must fall after time zero to fire
    #10 rstn = 0;
    #100 rstn = 1;
    energy_in = 0;
    energy_out = 0;
    energy_control = 0;
    for (int cycle = 1; cycle <= searching + held; cycle++) begin
      int used;
      used = code;
      #(half) clk = 1;
      #(half) clk = 0;
      $display("cycle %0d code %0d t1 %g t2 %g ip %g ioff %g vin %g vout %g e_in %g e_out %g", cycle, used, t1,
               t2, i_peak, i_off, vin, vout, e_electrode, e_out);
      // SEARCH falls after the last search cycle's READY
      if (cycle == searching) search = 0;
      if (cycle > searching) begin
        energy_in += e_electrode;
        energy_out += e_out;
        energy_control += e_control;
      end
    end

    $display("eff_pct = %g", 100 * energy_out / energy_in);
    $display("p_in_nw = %g", 1e9 * energy_in * fclk / held);
    $display("p_out_nw = %g", 1e9 * energy_out * fclk / held);
    $display("p_control_nw = %g", 1e9 * energy_control * fclk / held);
    $display("code_held = %0d", code);
    $finish;
  end

endmodule
