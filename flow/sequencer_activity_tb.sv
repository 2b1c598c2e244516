// Runs the routed sequencer netlist through a calibration and conversions and dumps its switching activity.
`timescale 1ns / 1ps

module sequencer_activity_tb;

  localparam int CONVERSIONS = 20;
  localparam int TIMEOUT_CYCLES = 4000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       comp = 1'b0;
  logic       trim_load = 1'b0;
  logic [5:0] trim_in = 6'd0;
  logic       sample, c1_ref, c1_gnd, c2_ref, c2_gnd, share_next, copy_next, latch;
  logic [5:0] trim;
  logic       cal_done, valid;
  logic [7:0] data;
  integer     seed = 7;
  integer     conversions = 0;
  integer     cycles = 0;
  string      path;

  grisar_sequencer dut (.*);

  always #50 clk = ~clk;

  // Comparator decisions are seeded random bits, taken in the clock's low half of a latch cycle
  // as grisar_core gates latch.
  always @(negedge clk) if (latch === 1'b1) comp <= 1'($random(seed));

  always @(posedge clk) begin
    cycles <= cycles + 1;
    if (valid === 1'b1) conversions <= conversions + 1;
  end

  initial begin
    if (!$value$plusargs("vcd=%s", path)) $fatal(1, "no +vcd=FILE");
    repeat (3) @(posedge clk);
    #20 rst_n = 1'b1;
    $dumpfile(path);
    $dumpvars(0, dut);
    wait (conversions == CONVERSIONS || cycles == TIMEOUT_CYCLES);
    @(posedge clk);
    if (conversions != CONVERSIONS) $fatal(1, "%0d of %0d conversions in %0d cycles", conversions, CONVERSIONS, cycles);
    if (cal_done !== 1'b1 || ^data === 1'bx) $fatal(1, "unknown or missing calibration result");
    $display("calibrated to trim %0d, %0d conversions in %0d cycles", trim, conversions, cycles);
    $finish;
  end

endmodule
