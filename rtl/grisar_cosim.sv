// Sequencer with one input and one output vector, as ngspice's d_cosim wants.
`timescale 1ns / 1ps

module grisar_cosim (
    input  logic [9:0]  inputs,   // clk rst_n comp trim_load trim_in[5:0]
    output logic [23:0] outputs   // sample c1_ref c1_gnd c2_ref c2_gnd share_next copy_next latch trim[5:0] cal_done data[7:0] valid
);

  grisar_sequencer sequencer (
      .clk       (inputs[9]),
      .rst_n     (inputs[8]),
      .comp      (inputs[7]),
      .trim_load (inputs[6]),
      .trim_in   (inputs[5:0]),
      .sample    (outputs[23]),
      .c1_ref    (outputs[22]),
      .c1_gnd    (outputs[21]),
      .c2_ref    (outputs[20]),
      .c2_gnd    (outputs[19]),
      .share_next(outputs[18]),
      .copy_next (outputs[17]),
      .latch     (outputs[16]),
      .trim      (outputs[15:10]),
      .cal_done  (outputs[9]),
      .data      (outputs[8:1]),
      .valid     (outputs[0])
  );

endmodule
