// Hold of the analog model with the input moving after sampling, as bench/hold_moving.sp drives the core.
`timescale 1ns / 1ps

module moving_tb;

  // STIMULUS TIMING, ns
  localparam real PERIOD = 100.0;
  localparam real SETTLING = 3000.0;         // the settling conversion before the three cases
  localparam real CONVERSION = 10000.0;
  localparam real SAMPLE_START = 100.0;
  localparam real SAMPLE_WIDTH = 1000.0;
  localparam real LATCH_LEAD = 60.0;         // the latch rests from this long before sampling
  localparam real LATCH_PAUSE = 1060.0;      // to this long after sampling starts
  localparam real STOP = 33100.0;
  localparam real RAMP_SMALL = 0.030;
  localparam real RAMP_LARGE = 0.100;

  string parameters, out;
  integer handle;
  real vref_v, lsb;

  real first_low, first_high, worst_low, worst_high;
  integer conversion = -1;

  logic clk = 1'b0;
  logic sample = 1'b0;
  logic latch = 1'b0;
  logic settling = 1'b1;

  // Hold low with dac reset, hold high with C2 at vref.
  logic comp_low, comp_high;
  grisar_analog_model low_core (
      .clk, .rst_n(1'b1), .sample, .c1_ref(1'b0), .c1_gnd(1'b0), .c2_ref(1'b0), .c2_gnd(1'b1),
      .share_next(1'b0), .copy_next(1'b0), .latch, .trim(6'd32), .comp(comp_low),
      .sample_on(), .c1_ref_on(), .c1_gnd_on(), .c2_ref_on(), .c2_gnd_on(), .share_on(), .copy_on(), .latch_on());
  grisar_analog_model high_core (
      .clk, .rst_n(1'b1), .sample, .c1_ref(1'b0), .c1_gnd(1'b0), .c2_ref(1'b1), .c2_gnd(1'b0),
      .share_next(1'b0), .copy_next(1'b0), .latch, .trim(6'd32), .comp(comp_high),
      .sample_on(), .c1_ref_on(), .c1_gnd_on(), .c2_ref_on(), .c2_gnd_on(), .share_on(), .copy_on(), .latch_on());

  // INPUTS
  // The same levels and moves as the transistor deck, without its 1 kOhm source.
  function automatic real ramp(input real t, input real start, input real stop, input real height);
    if (t <= start) return 0.0;
    if (t >= stop) return height;
    return height * (t - start) / (stop - start);
  endfunction

  function automatic real offset_from_end(input real t);
    if (t < 5100.0) return 0.0;
    if (t < 13050.0) return vref_v;
    if (t < 23050.0) return ramp(t, 14110.0, 23050.0, RAMP_SMALL);
    if (t < 33050.0) return ramp(t, 24110.0, 33050.0, RAMP_LARGE);
    return RAMP_LARGE;
  endfunction

  // The latch decides at falling clock edges, 100 ns apart from SAMPLE_START on.
  always #(PERIOD / 2) clk = !clk;

  initial begin
    if (!$value$plusargs("params=%s", parameters)) $fatal(1, "moving_tb: no +params");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "moving_tb: no +out");
    low_core.load(parameters);
    high_core.load(parameters);
    vref_v = low_core.vref_v;
    lsb = vref_v / 256.0;
    handle = $fopen(out, "w");
    #(STOP);
    if (conversion == 3) $fdisplay(handle, "case 3 %.9e %.9e", worst_low / lsb, worst_high / lsb);
    $fclose(handle);
    $finish;
  end

  always begin
    low_core.vin = offset_from_end($realtime);
    high_core.vin = vref_v - offset_from_end($realtime);
    #10;
  end

  // Latch changes fall in the clock's high half, so that they never start a decision themselves.
  always begin
    #(SAMPLE_START - LATCH_LEAD);
    forever begin
      latch = 1'b0;
      #(LATCH_LEAD);
      sample = 1'b1;
      #(SAMPLE_WIDTH);
      sample = 1'b0;
      #(LATCH_PAUSE - SAMPLE_WIDTH);
      latch = 1'b1;
      #((settling ? SETTLING : CONVERSION) - LATCH_PAUSE - LATCH_LEAD);
      settling = 1'b0;
    end
  end

  // DECISIONS
  // Hold is read at every latch decision of each hold and compared with its first decision.

  always @(posedge low_core.latch_on) begin
    integer index;
    #0.001;
    index = $realtime < SETTLING ? 0 : int'($floor(($realtime - SETTLING - SAMPLE_START) / CONVERSION)) + 1;
    if (index != conversion) begin
      if (conversion >= 1 && conversion <= 3) begin
        $fdisplay(handle, "case %0d %.9e %.9e", conversion, worst_low / lsb, worst_high / lsb);
      end
      conversion = index;
      first_low = low_core.v_hold;
      first_high = high_core.v_hold;
      worst_low = 0.0;
      worst_high = 0.0;
    end else begin
      worst_low = (low_core.v_hold - first_low > worst_low) ? low_core.v_hold - first_low : worst_low;
      worst_low = (first_low - low_core.v_hold > worst_low) ? first_low - low_core.v_hold : worst_low;
      worst_high = (high_core.v_hold - first_high > worst_high) ? high_core.v_hold - first_high : worst_high;
      worst_high = (first_high - high_core.v_hold > worst_high) ? first_high - high_core.v_hold : worst_high;
    end
  end

endmodule
