// Reset test of picramp_ctrl: every output bit must be known while reset is asserted.
`timescale 1ns / 1ps

module picramp_reset_tb;

  localparam int INSTANCES = 5;
  localparam int EDGES     = 4;

  // Icarus starts every flop at x, so only the asynchronous reset can make the outputs known
  // before the first clock edge. Instances 0 to 3 hold one combination of start and comp each,
  // and instance 4 steps through all four on every edge.
  logic                 clk = 1'b0, reset = 1'b0;
  logic [INSTANCES-1:0] start, comp;
  logic [1:0]           stepping = 2'd0;
  logic                 az [INSTANCES], pre [INSTANCES], run [INSTANCES], track [INSTANCES];
  logic                 sel_pix [INSTANCES], sel_cal [INSTANCES], sel_gnd [INSTANCES], done [INSTANCES];
  logic [9:0]           code [INSTANCES];
  logic [6:0]           trim [INSTANCES];
  logic [126:0]         unit_on [INSTANCES];

  assign start = {stepping[1], 4'b1100};
  assign comp  = {stepping[0], 4'b1010};

  for (genvar i = 0; i < INSTANCES; i++) begin : bench
    picramp_ctrl dut (
      .clk,
      .reset,
      .start(start[i]),
      .comp(comp[i]),
      .az(az[i]),
      .pre(pre[i]),
      .run(run[i]),
      .track(track[i]),
      .sel_pix(sel_pix[i]),
      .sel_cal(sel_cal[i]),
      .sel_gnd(sel_gnd[i]),
      .code(code[i]),
      .done(done[i]),
      .trim(trim[i]),
      .unit_on(unit_on[i])
    );
  end

  // Unknown output bits of every instance
  int unknown_outputs = 0;

  task automatic count_unknown(input string when);
    logic [153:0] bits;
    int          i, b, found;
    for (i = 0; i < INSTANCES; i++) begin
      bits  = {az[i], pre[i], run[i], track[i], sel_pix[i], sel_cal[i], sel_gnd[i], code[i], done[i],
               trim[i], unit_on[i]};
      found = 0;
      for (b = 0; b < $bits(bits); b++) if ($isunknown(bits[b])) found++;
      unknown_outputs += found;
      $display("%s, start %b comp %b: %0d unknown bits", when, start[i], comp[i], found);
    end
  endtask

  initial begin
    #1 reset = 1'b1;
    #1 count_unknown("before the first edge");
    for (int edge_count = 1; edge_count <= EDGES; edge_count++) begin
      #3 clk = 1'b1;
      #1 count_unknown($sformatf("after edge %0d", edge_count));
      #4 clk = 1'b0;
      stepping = stepping + 2'd1;
      #1;
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
