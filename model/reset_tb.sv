// Reset test of the sequencer: no output bit may be X or Z during reset or after its release.
`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 100.0;
  localparam int RUN_CYCLES = 700;          // calibration and three conversions
  localparam int BITS = 24;

  logic clk = 1'b0;
  always #(PERIOD / 2) clk = !clk;

  // STIMULUS
  // comp is a known pseudo-random level that changes at falling edges.
  logic [15:0] lfsr = 16'hace1;
  logic        comp;
  always @(negedge clk) lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
  assign comp = lfsr[0];

  // Held: rst_n low from power-up. Late: registers left unknown until an assertion between edges.
  // Loaded: rst_n low from power-up, trim code loaded at the end of the wait.
  logic rst_held_n = 1'b0;
  logic rst_late_n = 1'b1;
  logic rst_loaded_n = 1'b0;

  logic [BITS-1:0] held, late, loaded;
  bit checking_held = 1'b0, checking_late = 1'b0, checking_loaded = 1'b0;

  sequencer_outputs held_outputs (.clk, .rst_n(rst_held_n), .comp, .trim_load(1'b0), .trim_in(6'd0), .outputs(held));
  sequencer_outputs late_outputs (.clk, .rst_n(rst_late_n), .comp, .trim_load(1'b0), .trim_in(6'd0), .outputs(late));
  sequencer_outputs loaded_outputs (.clk, .rst_n(rst_loaded_n), .comp, .trim_load(1'b1), .trim_in(6'b101101),
                                    .outputs(loaded));

  // CHECKS
  string  output_path;
  integer output_handle;
  logic [BITS-1:0] seen = '0;
  int checks = 0;

  function automatic string bit_name(input int index);
    if (index == 23) return "sample";
    if (index == 22) return "c1_ref";
    if (index == 21) return "c1_gnd";
    if (index == 20) return "c2_ref";
    if (index == 19) return "c2_gnd";
    if (index == 18) return "share_next";
    if (index == 17) return "copy_next";
    if (index == 16) return "latch";
    if (index >= 10) return $sformatf("trim[%0d]", index - 10);
    if (index == 9) return "cal_done";
    if (index >= 1) return $sformatf("data[%0d]", index - 1);
    return "valid";
  endfunction

  task automatic inspect(input string case_name, input logic [BITS-1:0] levels);
    checks += 1;
    for (int k = 0; k < BITS; k++) begin
      if ($isunknown(levels[k]) && !seen[k]) begin
        seen[k] = 1'b1;
        $fwrite(output_handle, "unknown %s %s %b at %0.3f ns\n", bit_name(k), case_name, levels[k], $realtime);
      end
    end
  endtask

  // Outputs are checked just after every clock edge, a quarter cycle later and whenever they change.
  always @(posedge clk or negedge clk) begin
    #0.001;
    if (checking_held) inspect("held", held);
    if (checking_late) inspect("late", late);
    if (checking_loaded) inspect("loaded", loaded);
    #(PERIOD / 4);
    if (checking_held) inspect("held", held);
    if (checking_late) inspect("late", late);
    if (checking_loaded) inspect("loaded", loaded);
  end

  always @(held) if (checking_held) inspect("held", held);
  always @(late) if (checking_late) inspect("late", late);
  always @(loaded) if (checking_loaded) inspect("loaded", loaded);

  // SEQUENCE
  initial begin
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "reset_tb: +out= is missing");
    output_handle = $fopen(output_path, "w");
    if (output_handle == 0) $fatal(1, "reset_tb: cannot write %s", output_path);

    fork
      // held low over the first edges, released at a falling edge, then reset again within a conversion
      begin
        @(posedge clk);
        checking_held = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_held_n = 1'b1;
        repeat (450) @(posedge clk);
        #37;
        rst_held_n = 1'b0;
        repeat (3) @(posedge clk);
        #21;
        rst_held_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);
      end

      // unknown until rst_n falls between edges, released between edges
      begin
        repeat (5) @(posedge clk);
        #23;
        rst_late_n = 1'b0;
        @(posedge clk);
        checking_late = 1'b1;
        repeat (2) @(posedge clk);
        #63;
        rst_late_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);
      end

      begin
        @(posedge clk);
        checking_loaded = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_loaded_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);
      end
    join

    $fwrite(output_handle, "checked %0d\n", checks);
    $fwrite(output_handle, "unknown_outputs %0d\n", $countones(seen));
    $fclose(output_handle);
    $finish;
  end

endmodule

// The sequencer with its outputs gathered into one vector, sample first and valid last.
module sequencer_outputs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        comp,
    input  logic        trim_load,
    input  logic [5:0]  trim_in,
    output logic [23:0] outputs
);

  logic sample, c1_ref, c1_gnd, c2_ref, c2_gnd, share_next, copy_next, latch, cal_done, valid;
  logic [5:0] trim;
  logic [7:0] data;

  grisar_sequencer sequencer (.*);

  assign outputs = {sample, c1_ref, c1_gnd, c2_ref, c2_gnd, share_next, copy_next, latch, trim, cal_done, data, valid};

endmodule
