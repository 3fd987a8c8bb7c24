// The search logic as ngspice's d_cosim runs it in the whole-converter benches.
`timescale 1ns / 1ps

module zcs_search_cosim (
    input  logic       ready,
    input  logic       up,
    input  logic       rstn,
    output logic [5:0] d
);

  // The bridges give X while an input crosses their band, and 0 to X to 1 would be two
  // rising edges of READY, so X counts as 0 on every input.
  wire ready_level = (ready === 1'b1);
  wire up_level = (up === 1'b1);
  wire rstn_level = (rstn === 1'b1);

  // An asynchronous reset that is low from time 0 gives Icarus no negative edge, so the
  // logic would never leave X. We hand it one falling edge 1 ns in, as its power-up.
  logic rstn_seen = 1'b1;
  initial #1 rstn_seen = rstn_level;
  always @(rstn_level) rstn_seen = rstn_level;

  logic [5:0] d_logic;
  zcs_search search (.ready(ready_level), .up(up_level), .rstn(rstn_seen), .d(d_logic));

`ifdef PRESET
  // Start code for the zcs bench: the outputs show PRESET through the first SEARCH window,
  // until RSTN falls after it, so that window loads PRESET into the latches.
  logic risen = 1'b0;
  logic preset_on = 1'b1;
  always @(posedge rstn_level) risen = 1'b1;
  always @(negedge rstn_level) if (risen) preset_on = 1'b0;
  assign d = preset_on ? 6'(`PRESET) : d_logic;
`else
  assign d = d_logic;
`endif

endmodule
