// The Grisar ADC as the sequencer RTL around the real-number model of its analog core.
`timescale 1ns / 1ps

module grisar_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_load,
    input  logic [5:0] trim_in,
    output logic [5:0] trim,
    output logic       cal_done,
    output logic [7:0] data,
    output logic       valid
);

  logic sample, c1_ref, c1_gnd, c2_ref, c2_gnd, share_next, copy_next, latch, comp;
  logic sample_on, c1_ref_on, c1_gnd_on, c2_ref_on, c2_gnd_on, share_on, copy_on, latch_on;

  grisar_sequencer sequencer (
      .clk, .rst_n, .comp, .trim_load, .trim_in,
      .sample, .c1_ref, .c1_gnd, .c2_ref, .c2_gnd, .share_next, .copy_next, .latch,
      .trim, .cal_done, .data, .valid
  );

  grisar_analog_model analog (
      .clk, .rst_n, .sample, .c1_ref, .c1_gnd, .c2_ref, .c2_gnd, .share_next, .copy_next, .latch,
      .trim, .comp,
      .sample_on, .c1_ref_on, .c1_gnd_on, .c2_ref_on, .c2_gnd_on, .share_on, .copy_on, .latch_on
  );

endmodule
