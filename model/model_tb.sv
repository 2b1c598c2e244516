// Testbench that calibrates the model and converts a list of inputs, writing one line a result.
`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD = 100.0;
  localparam int CALIBRATION_LIMIT = 2000;  // cycles; the sequencer needs 376

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim_load = 1'b0;
  logic [5:0] trim_in = '0;
  logic [5:0] trim;
  logic       cal_done;
  logic [7:0] data;
  logic       valid;

  grisar_model adc (.*);

  always #(PERIOD / 2) clk = !clk;

  string  parameter_path, input_path, output_path;
  integer output_handle, input_handle, first_seed, calibrations, count, cycles, code_loaded;
  integer noise, trace;
  real    value, offset_shift, ratio_shift;
  real    inputs[$];
  bit     tracing = 1'b0;

  // RESET
  // Node voltages start from zero, as at power-up.
  task automatic power_up(input integer seed_value);
    rst_n = 1'b0;
    adc.analog.seed(longint'(seed_value));
    adc.analog.v_c1 = 0.0;
    adc.analog.v_dac = 0.0;
    adc.analog.v_hold = 0.0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    tracing = (trace != 0);
    if (tracing) $fwrite(output_handle, "trim %.1f %0d\n", $realtime, trim);
    cycles = 0;
    while (!cal_done) begin
      @(posedge clk);
      cycles += 1;
      if (cycles > CALIBRATION_LIMIT) $fatal(1, "model_tb: no cal_done after %0d cycles", cycles);
    end
    @(negedge clk);
    tracing = 1'b0;
  endtask

  // TRIM CODE DURING CALIBRATION
  always @(trim)
    if (tracing) $fwrite(output_handle, "trim %.1f %0d\n", $realtime, trim);

  initial begin
    output_handle = 0;
    if (!$value$plusargs("params=%s", parameter_path)) $fatal(1, "model_tb: +params= is missing");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "model_tb: +out= is missing");
    if (!$value$plusargs("seed=%d", first_seed)) first_seed = 1;
    if (!$value$plusargs("noise=%d", noise)) noise = 1;
    if (!$value$plusargs("calibrations=%d", calibrations)) calibrations = 1;
    if (!$value$plusargs("trace=%d", trace)) trace = 0;
    if ($value$plusargs("offset_shift=%f", offset_shift)) adc.analog.offset_shift_v = offset_shift;
    if ($value$plusargs("ratio_shift=%f", ratio_shift)) adc.analog.ratio_shift = ratio_shift;
    if ($value$plusargs("trim_code=%d", code_loaded)) begin
      trim_load = 1'b1;
      trim_in = 6'(code_loaded);
    end

    adc.analog.load(parameter_path);
    adc.analog.noise_on = (noise != 0);
    output_handle = $fopen(output_path, "w");
    if (output_handle == 0) $fatal(1, "model_tb: cannot write %s", output_path);

    if ($value$plusargs("inputs=%s", input_path)) begin
      input_handle = $fopen(input_path, "r");
      if (input_handle == 0) $fatal(1, "model_tb: no input file %s", input_path);
      while (!$feof(input_handle)) begin
        count = $fscanf(input_handle, "%f\n", value);
        if (count != 1) $fatal(1, "model_tb: unparsed line in %s", input_path);
        inputs.push_back(value);
      end
      $fclose(input_handle);
    end

    // CALIBRATIONS
    for (int run = 0; run < calibrations; run++) begin
      adc.analog.vin = (inputs.size() > 0) ? inputs[0] : 0.0;
      power_up(first_seed + run);
      $fwrite(output_handle, "calibration %0d %0d %0d %.6e\n", first_seed + run, trim, cycles,
              100.0 * adc.analog.ratio_error(trim));
    end

    // CONVERSIONS
    // The input changes when valid presents the previous result, ten cycles before the next sample.
    foreach (inputs[k]) begin
      adc.analog.vin = inputs[k];
      @(posedge valid);
      @(negedge clk);
      $fwrite(output_handle, "conversion %0d %.9e %0d\n", k, inputs[k], data);
    end

    $fclose(output_handle);
    $finish;
  end

endmodule
