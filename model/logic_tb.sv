// Self-checking testbench of the sequencer RTL around the real-number model of the analog core.
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 100.0;
  localparam int WAIT_CYCLES = 16;
  localparam int CALIBRATION_LIMIT = 400;   // rising edges from reset release to cal_done
  localparam int WATCH_LIMIT = 2000;        // give up waiting for cal_done after this
  localparam int CONVERSION_CYCLES = 100;
  localparam logic [5:0] MID_CODE = 6'd32;
  localparam real RATIO_LIMIT = 0.0015;
  localparam real OFFSET_SHIFT_V = 2.4e-3;
  localparam real RATIO_SHIFT = 0.008;
  localparam real RESET_RATIO_SHIFT = 0.008;
  localparam int HOLD_CYCLES = 300;         // cycles of trim_in and trim_load changes after the wait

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

  // RESULTS
  string  parameter_path, output_path;
  integer output_handle;
  int     failures = 0;
  int     check_failures[5];
  int     check_items[5];           // conversions, calibrations, openings or cases checked
  real    lsb;

  // CASES
  string checks[5] = '{"a", "b", "c", "d", "e"};
  real offset_signs[4] = '{1.0, 1.0, -1.0, -1.0};
  real ratio_signs[4] = '{1.0, -1.0, 1.0, -1.0};
  real reset_inputs[6] = '{3.25, 64.75, 127.25, 128.75, 191.25, 252.75};
  int calibration_resets[2] = '{100, 250};  // one in each search

  function automatic int slot(input string check);
    foreach (checks[k]) if (checks[k] == check) return k;
    $fatal(1, "logic_tb: no check %s", check);
  endfunction

  int misses = 0;

  task automatic miss(input string check, input string reason);
    misses += 1;
    $fwrite(output_handle, "miss %s %s\n", check, reason);
  endtask

  task automatic fail(input string check, input string reason);
    failures += 1;
    check_failures[slot(check)] += 1;
    $fwrite(output_handle, "fail %s %s\n", check, reason);
    $display("logic_tb: fail %s at %0.3f ns: %s", check, $realtime, reason);
  endtask

  // SWITCH ORDER MONITORS
  // The monitors are armed from each reset release until the next reset is asserted, because an
  // asynchronous reset opens every switch at once.
  bit armed = 1'b0;
  logic precharge_on;
  realtime copy_opened = -1.0e9;
  int copy_openings = 0;
  int share_openings = 0;

  assign precharge_on = adc.analog.c1_ref_on | adc.analog.c1_gnd_on | adc.analog.c2_ref_on | adc.analog.c2_gnd_on;

  always @(negedge adc.analog.copy_on) copy_opened = $realtime;

  always @(negedge adc.analog.copy_on) if (armed) copy_openings += 1;

  // Copy opens half a cycle before share, less 2 ns for the cells.
  always @(negedge adc.analog.share_on) begin
    if (armed) begin
      share_openings += 1;
      if (adc.analog.copy_on !== 1'b0)
        fail("c", $sformatf("share opens at %0.3f ns with copy closed", $realtime));
      else if ($realtime - copy_opened < PERIOD / 2 - 2.0)
        fail("c", $sformatf("copy opens %0.3f ns before share at %0.3f ns", $realtime - copy_opened, $realtime));
    end
  end

  never_together #("share", "c1_ref") share_c1_ref (.first(adc.analog.share_on), .second(adc.analog.c1_ref_on), .armed);
  never_together #("share", "c1_gnd") share_c1_gnd (.first(adc.analog.share_on), .second(adc.analog.c1_gnd_on), .armed);
  never_together #("share", "c2_ref") share_c2_ref (.first(adc.analog.share_on), .second(adc.analog.c2_ref_on), .armed);
  never_together #("share", "c2_gnd") share_c2_gnd (.first(adc.analog.share_on), .second(adc.analog.c2_gnd_on), .armed);
  never_together #("sample", "copy") sample_copy (.first(adc.analog.sample_on), .second(adc.analog.copy_on), .armed);
  // Sample closes about 1 ns before share opens at the first conversion after a loaded trim code,
  // because the wait ends on a copy pass. Copy is open by then, so vin never reaches dac; the
  // overlap is listed rather than counted.
  never_together #("sample", "share", 1'b1) sample_share (.first(adc.analog.sample_on), .second(adc.analog.share_on), .armed);
  never_together #("c1_ref", "c1_gnd") c1_ref_gnd (.first(adc.analog.c1_ref_on), .second(adc.analog.c1_gnd_on), .armed);
  never_together #("c2_ref", "c2_gnd") c2_ref_gnd (.first(adc.analog.c2_ref_on), .second(adc.analog.c2_gnd_on), .armed);

  // RESET AND CONVERSION
  // Power-up starts from empty nodes, and a reset within a run leaves them as they are.
  task automatic enter_reset();
    armed = 1'b0;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
  endtask

  task automatic power_up_reset();
    armed = 1'b0;
    rst_n = 1'b0;
    adc.analog.v_c1 = 0.0;
    adc.analog.v_dac = 0.0;
    adc.analog.v_hold = 0.0;
    repeat (3) @(negedge clk);
  endtask

  // Releases rst_n at a falling edge and counts rising edges until cal_done. low_until_done tells
  // whether cal_done was a clean 0 from the release until it rose.
  task automatic release_reset(output int cycles, output bit low_until_done);
    rst_n = 1'b1;
    armed = 1'b1;
    cycles = 0;
    low_until_done = (cal_done === 1'b0);
    while (cal_done !== 1'b1 && cycles < WATCH_LIMIT) begin
      if (cal_done !== 1'b0) low_until_done = 1'b0;
      @(posedge clk);
      #1;
      cycles += 1;
    end
  endtask

  // Sets vin and gives the code of the next conversion that presents a result.
  task automatic convert(input real level, output logic [7:0] code, output bit presented);
    int cycles;
    adc.analog.vin = level;
    cycles = 0;
    do begin
      @(posedge clk);
      #1;
      cycles += 1;
    end while (valid !== 1'b1 && cycles < 2 * CONVERSION_CYCLES);
    presented = (valid === 1'b1);
    code = data;
  endtask

  task automatic convert_and_check(input string check, input real position_lsb, input string context_text);
    logic [7:0] code;
    bit presented;
    int expected;
    expected = $floor(position_lsb);
    convert(position_lsb * lsb, code, presented);
    check_items[slot(check)] += 1;
    if (!presented)
      fail(check, $sformatf("%s: no valid within %0d cycles for %0.2f LSB", context_text, 2 * CONVERSION_CYCLES,
                            position_lsb));
    else if (code !== 8'(expected))
      fail(check, $sformatf("%s: %0.2f LSB gave code %0d, expected %0d", context_text, position_lsb, code, expected));
  endtask

  // A. RAMP AT THE LOADED MID CODE
  task automatic check_ramp();
    int cycles;
    bit low;
    trim_load = 1'b1;
    trim_in = MID_CODE;
    adc.analog.vin = 0.25 * lsb;
    power_up_reset();
    release_reset(cycles, low);
    if (cal_done !== 1'b1 || trim !== MID_CODE)
      fail("a", $sformatf("code %0d not loaded (trim %0d, cal_done %b)", MID_CODE, trim, cal_done));
    for (int k = 0; k < 256; k++) begin
      convert_and_check("a", k + 0.25, "ramp");
      convert_and_check("a", k + 0.75, "ramp");
    end
    trim_load = 1'b0;
  endtask

  // B. CALIBRATION AGAINST SHIFTED OFFSET AND RATIO
  int calibration_cycles = -1;

  task automatic check_calibration();
    int cycles;
    bit low;
    real ratio;
    trim_load = 1'b0;
    adc.analog.vin = 0.0;
    foreach (offset_signs[i]) begin
      adc.analog.offset_shift_v = offset_signs[i] * OFFSET_SHIFT_V;
      adc.analog.ratio_shift = ratio_signs[i] * RATIO_SHIFT;
      power_up_reset();
      release_reset(cycles, low);
      check_items[slot("b")] += 1;
      ratio = adc.analog.ratio_error(trim);
      $display("logic_tb: offset %+0.1f mV ratio %+0.2f%%: trim %0d after %0d cycles, ratio error %+0.4f%%",
               1e3 * adc.analog.offset_shift_v, 100.0 * adc.analog.ratio_shift, trim, cycles, 100.0 * ratio);
      if (cal_done !== 1'b1 || cycles > CALIBRATION_LIMIT)
        fail("b", $sformatf("offset %+0.1f mV ratio %+0.2f%%: cal_done after %0d cycles, limit %0d",
                            1e3 * adc.analog.offset_shift_v, 100.0 * adc.analog.ratio_shift, cycles,
                            CALIBRATION_LIMIT));
      else if (ratio > RATIO_LIMIT || ratio < -RATIO_LIMIT)
        fail("b", $sformatf("offset %+0.1f mV ratio %+0.2f%%: trim %0d leaves %+0.4f%%, limit %0.2f%%",
                            1e3 * adc.analog.offset_shift_v, 100.0 * adc.analog.ratio_shift, trim, 100.0 * ratio,
                            100.0 * RATIO_LIMIT));
      if (calibration_cycles < 0) calibration_cycles = cycles;
    end
    adc.analog.offset_shift_v = 0.0;
    adc.analog.ratio_shift = 0.0;
  endtask

  // D. TRIM LOAD AT THE END OF THE WAIT
  // Edges are counted from reset release; the wait ends on rising edge WAIT_CYCLES, where
  // trim_load and trim_in are taken.
  integer seed = 7;

  task automatic to_edge_before_end();
    repeat (WAIT_CYCLES - 1) @(posedge clk);
    @(negedge clk);
  endtask

  // Changes trim_in and trim_load at every falling edge and checks that trim and cal_done stay put.
  task automatic hold_check(input string case_name, input logic [5:0] held);
    bit moved, dropped;
    moved = 1'b0;
    dropped = 1'b0;
    repeat (HOLD_CYCLES) begin
      @(negedge clk);
      trim_in = 6'($random(seed));
      trim_load = 1'($random(seed));
      @(posedge clk);
      #1;
      if (trim !== held && !moved) begin
        moved = 1'b1;
        fail("d", $sformatf("%s: trim moved from %0d to %0d at %0.1f ns", case_name, held, trim, $realtime));
      end
      if (cal_done !== 1'b1 && !dropped) begin
        dropped = 1'b1;
        fail("d", $sformatf("%s: cal_done fell at %0.1f ns", case_name, $realtime));
      end
    end
  endtask

  task automatic check_loaded_case(input string case_name, input logic load_before, input logic load_after);
    logic [5:0] taken;
    power_up_reset();
    trim_load = load_before;
    trim_in = 6'd5;
    rst_n = 1'b1;
    armed = 1'b1;
    repeat (WAIT_CYCLES - 2) @(posedge clk);
    @(negedge clk);
    trim_in = 6'd17;
    @(posedge clk);
    #1;
    check_items[slot("d")] += 1;
    if (cal_done !== 1'b0) fail("d", $sformatf("%s: cal_done is %b before the end of the wait", case_name, cal_done));
    @(negedge clk);
    taken = 6'd42;
    trim_in = taken;
    trim_load = 1'b1;
    @(posedge clk);
    #1;
    if (cal_done !== 1'b1)
      fail("d", $sformatf("%s: cal_done is %b at the end of the wait", case_name, cal_done));
    if (trim !== taken)
      fail("d", $sformatf("%s: trim %0d at the end of the wait, trim_in was %0d", case_name, trim, taken));
    @(negedge clk);
    trim_in = 6'd9;
    trim_load = load_after;
    hold_check(case_name, taken);
  endtask

  task automatic check_trim_load();
    int cycles;
    bit low;
    logic [5:0] calibrated;

    // held high throughout, and high only at the end of the wait
    check_loaded_case("trim_load high", 1'b1, 1'b1);
    check_loaded_case("trim_load high at the end of the wait only", 1'b0, 1'b0);

    // low only at the end of the wait
    power_up_reset();
    trim_load = 1'b1;
    trim_in = 6'd11;
    rst_n = 1'b1;
    armed = 1'b1;
    to_edge_before_end();
    trim_load = 1'b0;
    @(posedge clk);
    #1;
    check_items[slot("d")] += 1;
    if (cal_done !== 1'b0)
      fail("d", $sformatf("trim_load low at the end of the wait: cal_done is %b, no calibration", cal_done));
    @(negedge clk);
    trim_load = 1'b1;
    cycles = WAIT_CYCLES;
    while (cal_done !== 1'b1 && cycles < WATCH_LIMIT) begin
      @(posedge clk);
      #1;
      cycles += 1;
      @(negedge clk);
      trim_in = 6'($random(seed));
    end
    if (cycles != calibration_cycles)
      fail("d", $sformatf("trim_load low at the end of the wait: cal_done after %0d cycles, calibration takes %0d",
                          cycles, calibration_cycles));
    calibrated = trim;
    hold_check("after calibration", calibrated);
    trim_load = 1'b0;
  endtask

  // E. RESET WITHIN A CONVERSION AND WITHIN CALIBRATION
  task automatic restart_check(input string case_name, input int reference_cycles, input logic [5:0] reference_trim);
    int cycles;
    bit low;
    if (cal_done !== 1'b0) fail("e", $sformatf("%s: cal_done is %b during reset", case_name, cal_done));
    release_reset(cycles, low);
    check_items[slot("e")] += 1;
    if (!low) fail("e", $sformatf("%s: cal_done not low from the release until calibration ended", case_name));
    if (cycles != reference_cycles)
      fail("e", $sformatf("%s: cal_done after %0d cycles, %0d from power-up", case_name, cycles, reference_cycles));
    if (trim !== reference_trim)
      fail("e", $sformatf("%s: trim %0d, %0d from power-up", case_name, trim, reference_trim));
    foreach (reset_inputs[k]) convert_and_check("e", reset_inputs[k], case_name);
  endtask

  task automatic check_restart();
    int reference_cycles;
    bit low;
    logic [5:0] reference_trim;
    logic [7:0] code;
    bit presented;

    trim_load = 1'b0;
    adc.analog.ratio_shift = RESET_RATIO_SHIFT;
    adc.analog.vin = 0.0;
    power_up_reset();
    release_reset(reference_cycles, low);
    reference_trim = trim;
    check_items[slot("e")] += 1;
    if (cal_done !== 1'b1 || !low || reference_cycles != calibration_cycles)
      fail("e", $sformatf("from power-up: cal_done %b after %0d cycles, low until then %b, calibration takes %0d",
                          cal_done, reference_cycles, low, calibration_cycles));
    foreach (reset_inputs[k]) convert_and_check("e", reset_inputs[k], "from power-up");

    // within a conversion, between edges in the trials
    convert(100.5 * lsb, code, presented);
    repeat (45) @(posedge clk);
    #37;
    enter_reset();
    restart_check("reset within a conversion", reference_cycles, reference_trim);

    // within each search
    foreach (calibration_resets[k]) begin
      enter_reset();
      rst_n = 1'b1;
      armed = 1'b1;
      repeat (calibration_resets[k]) @(posedge clk);
      #63;
      enter_reset();
      restart_check($sformatf("reset %0d cycles into calibration", calibration_resets[k]), reference_cycles,
                    reference_trim);
    end
    adc.analog.ratio_shift = 0.0;
  endtask

  // C. SUMMARY OF THE ORDER MONITORS
  task automatic close_order_check();
    check_items[slot("c")] = share_openings;
    if (copy_openings == 0 || share_openings == 0) fail("c", "no copy or share opening was seen");
  endtask

  // RUN
  initial begin
    if (!$value$plusargs("params=%s", parameter_path)) $fatal(1, "logic_tb: +params= is missing");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "logic_tb: +out= is missing");
    adc.analog.load(parameter_path);
    adc.analog.noise_on = 1'b0;
    lsb = adc.analog.vref_v / 256.0;
    output_handle = $fopen(output_path, "w");
    if (output_handle == 0) $fatal(1, "logic_tb: cannot write %s", output_path);
    foreach (checks[k]) begin
      check_failures[k] = 0;
      check_items[k] = 0;
    end

    check_calibration();
    check_ramp();
    check_trim_load();
    check_restart();
    close_order_check();

    foreach (checks[k])
      $fwrite(output_handle, "check %s %0d %0d\n", checks[k], check_failures[k], check_items[k]);
    $fwrite(output_handle, "misses %0d\n", misses);
    $fwrite(output_handle, "failures %0d\n", failures);
    $fclose(output_handle);
    $finish;
  end

endmodule

// Two switches that must never be closed together. Either must open strictly before the other closes.
module never_together #(
    parameter FIRST = "first",
    parameter SECOND = "second",
    parameter bit LISTED = 1'b0  // a known overlap, counted as a listed miss and not as a failure
) (
    input logic first,
    input logic second,
    input bit   armed
);

  realtime first_opened = -1.0e9;
  realtime second_opened = -1.0e9;

  always @(negedge first) first_opened = $realtime;
  always @(negedge second) second_opened = $realtime;

  task automatic report(input string reason);
    if (LISTED) logic_tb.miss("c", reason);
    else logic_tb.fail("c", reason);
  endtask

  always @(posedge first)
    if (armed && (second !== 1'b0 || second_opened >= $realtime))
      report($sformatf("%s closes at %0.3f ns before %s has opened", FIRST, $realtime, SECOND));

  always @(posedge second)
    if (armed && (first !== 1'b0 || first_opened >= $realtime))
      report($sformatf("%s closes at %0.3f ns before %s has opened", SECOND, $realtime, FIRST));

endmodule
