// Runs the sequencer with comparator decisions read from a file and prints its outputs every cycle.
`timescale 1ns / 1ps

module sequencer_trace_tb;

  localparam int MAX_CYCLES = 2000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       comp = 1'b0;
  logic       trim_load = 1'b0;
  logic [5:0] trim_in = '0;
  logic       sample, c1_ref, c1_gnd, c2_ref, c2_gnd, share_next, copy_next, latch;
  logic [5:0] trim;
  logic       cal_done, valid;
  logic [7:0] data;
  logic       decisions [0:MAX_CYCLES-1];
  string      path;
  int         cycles = 400;

  grisar_sequencer sequencer (.*);

  // Cycle k runs from the k-th rising edge after reset release; its comparator level is set early
  // in the cycle and its outputs are printed in the middle.
  initial begin
    if (!$value$plusargs("comp=%s", path)) $fatal(1, "no +comp=FILE");
    void'($value$plusargs("cycles=%d", cycles));
    if (cycles > MAX_CYCLES) $fatal(1, "at most %0d cycles", MAX_CYCLES);
    if ($test$plusargs("load")) trim_load = 1'b1;
    $readmemb(path, decisions);
    rst_n = 1'b0;
    #10 rst_n = 1'b1;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      if (cycle > 0) begin
        #40 clk = 1'b1;
        #50 clk = 1'b0;
      end
      #1 comp = decisions[cycle];
      #4 $display("%0d %b %b %b %b %b %b %b %b %0d %b %0d %b", cycle, sample, c1_ref, c1_gnd, c2_ref, c2_gnd,
                  share_next, copy_next, latch, trim, cal_done, data, valid);
      #5;
    end
    $finish;
  end

endmodule
