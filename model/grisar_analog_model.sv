// Real-number model of the Grisar analog core and the kit cells of grisar_core that drive it.
`timescale 1ns / 1ps

module grisar_analog_model #(
    parameter real REGISTER_DELAY = 0.3,  // kit flip-flop clock to output, ns
    parameter real SHARE_DELAY = 1.2,     // delay cell and buffer after the share register, ns
    parameter real GATE_DELAY = 0.1,      // nor2b clock gate, ns
    parameter real DECISION_DELAY = 3.0   // latch clock to a settled comparator output, ns
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sample,
    input  logic       c1_ref,
    input  logic       c1_gnd,
    input  logic       c2_ref,
    input  logic       c2_gnd,
    input  logic       share_next,
    input  logic       copy_next,
    input  logic       latch,
    input  logic [5:0] trim,
    output logic       comp,
    // switch drives as the analog core sees them
    output logic       sample_on,
    output logic       c1_ref_on,
    output logic       c1_gnd_on,
    output logic       c2_ref_on,
    output logic       c2_gnd_on,
    output logic       share_on,
    output logic       copy_on,
    output logic       latch_on
);

  localparam real BOLTZMANN = 1.380649e-23;

  // PARAMETERS FROM THE BLOCK SIMULATIONS
  real vref_v = 0.45;
  real temperature_k = 300.15;
  real c1_f = 2.3e-12;                 // node c1 at trim code 0
  real trim_weight_f[6];               // added on c1 by each trim bit
  real c2_f = 2.3e-12;                 // node dac
  real cs_f = 1.0e-12;                 // node hold
  real precharge_tau_s = 3e-9;
  real share_tau_s = 6e-9;
  real copy_tau_s = 10e-9;
  real c1_ref_error_v = 0.0;
  real c1_gnd_error_v = 0.0;
  real c2_ref_error_v = 0.0;
  real c2_gnd_error_v = 0.0;
  real share_error_v = 0.0;
  real copy_error_v = 0.0;
  real input_level_v[3];               // vin of the sampler points, ascending
  real pedestal_v[3];
  real droop_v_per_s[3][3];            // [hold level][vin level]
  real vin_coupling = 0.0;             // share of a vin move that reaches a floating hold
  real dac_coupling = 0.0;             // share of a dac move that reaches a floating hold
  real dac_droop_v_per_s = 0.0;        // leakage onto dac, as a drift of dac alone
  real comparator_offset_v = 0.0;
  real comparator_noise_v = 0.0;

  // BENCH SETTINGS
  real vin = 0.0;                      // set by the testbench
  real ratio_shift = 0.0;              // relative change of C1, for the logic bench
  real offset_shift_v = 0.0;           // added to the comparator offset
  bit  noise_on = 1'b0;                // comparator noise and kT/C noise at every opening
  longint unsigned random_state = 64'h9e3779b97f4a7c15;

  // NODE VOLTAGES
  real v_c1 = 0.0;
  real v_dac = 0.0;
  real v_hold = 0.0;
  real vin_seen = 0.0;                 // vin at the last update
  real last_time = 0.0;
  logic [8:0] closed = '0;             // switch states at the last update

  initial begin
    foreach (trim_weight_f[k]) trim_weight_f[k] = 2.1e-15 * (2.0 ** k);
    input_level_v = '{0.045, 0.225, 0.405};
    pedestal_v = '{0.0, 0.0, 0.0};
    foreach (droop_v_per_s[h, v]) droop_v_per_s[h][v] = 0.0;
  end

  // PARAMETER FILE
  // One 'name value' line each in SI units; every name of the model must be there once.
  task automatic load(input string path);
    integer handle, count, found;
    string name;
    real value;
    found = 0;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model: no parameter file %s", path);
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%s %f\n", name, value);
      if (count != 2) $fatal(1, "model: unparsed line in %s", path);
      // the two ratios only record how the capacitances compare with a transient
      if (name != "ratio_mid_transient_pct" && name != "ratio_mid_ac_pct") begin
        if (assign_parameter(name, value) == 0) $fatal(1, "model: unknown parameter %s in %s", name, path);
        found += 1;
      end
    end
    $fclose(handle);
    if (found != 40) $fatal(1, "model: %s sets %0d of the 40 parameters", path, found);
  endtask

  function automatic int assign_parameter(input string name, input real value);
    assign_parameter = 1;
    if (name == "vref_v") vref_v = value;
    else if (name == "temperature_k") temperature_k = value;
    else if (name == "c1_f") c1_f = value;
    else if (name == "trim_weight0_f") trim_weight_f[0] = value;
    else if (name == "trim_weight1_f") trim_weight_f[1] = value;
    else if (name == "trim_weight2_f") trim_weight_f[2] = value;
    else if (name == "trim_weight3_f") trim_weight_f[3] = value;
    else if (name == "trim_weight4_f") trim_weight_f[4] = value;
    else if (name == "trim_weight5_f") trim_weight_f[5] = value;
    else if (name == "c2_f") c2_f = value;
    else if (name == "cs_f") cs_f = value;
    else if (name == "precharge_tau_s") precharge_tau_s = value;
    else if (name == "share_tau_s") share_tau_s = value;
    else if (name == "copy_tau_s") copy_tau_s = value;
    else if (name == "c1_ref_error_v") c1_ref_error_v = value;
    else if (name == "c1_gnd_error_v") c1_gnd_error_v = value;
    else if (name == "c2_ref_error_v") c2_ref_error_v = value;
    else if (name == "c2_gnd_error_v") c2_gnd_error_v = value;
    else if (name == "share_error_v") share_error_v = value;
    else if (name == "copy_error_v") copy_error_v = value;
    else if (name == "input_low_v") input_level_v[0] = value;
    else if (name == "input_mid_v") input_level_v[1] = value;
    else if (name == "input_high_v") input_level_v[2] = value;
    else if (name == "pedestal_low_v") pedestal_v[0] = value;
    else if (name == "pedestal_mid_v") pedestal_v[1] = value;
    else if (name == "pedestal_high_v") pedestal_v[2] = value;
    else if (name == "droop_low_low_v_per_s") droop_v_per_s[0][0] = value;
    else if (name == "droop_low_mid_v_per_s") droop_v_per_s[0][1] = value;
    else if (name == "droop_low_high_v_per_s") droop_v_per_s[0][2] = value;
    else if (name == "droop_mid_low_v_per_s") droop_v_per_s[1][0] = value;
    else if (name == "droop_mid_mid_v_per_s") droop_v_per_s[1][1] = value;
    else if (name == "droop_mid_high_v_per_s") droop_v_per_s[1][2] = value;
    else if (name == "droop_high_low_v_per_s") droop_v_per_s[2][0] = value;
    else if (name == "droop_high_mid_v_per_s") droop_v_per_s[2][1] = value;
    else if (name == "droop_high_high_v_per_s") droop_v_per_s[2][2] = value;
    else if (name == "vin_coupling") vin_coupling = value;
    else if (name == "dac_coupling") dac_coupling = value;
    else if (name == "dac_droop_v_per_s") dac_droop_v_per_s = value;
    else if (name == "comparator_offset_v") comparator_offset_v = value;
    else if (name == "comparator_noise_v") comparator_noise_v = value;
    else assign_parameter = 0;
  endfunction

  // CAPACITANCES
  function automatic real c1_total(input logic [5:0] code);
    c1_total = c1_f;
    for (int k = 0; k < 6; k++) if (code[k]) c1_total += trim_weight_f[k];
    c1_total *= 1.0 + ratio_shift;
  endfunction

  // Swap ratio V1/V2 - 1 at a trim code, as the ratio benches define it on the transistors.
  function automatic real ratio_error(input logic [5:0] code);
    return c1_total(code) / c2_f - 1.0;
  endfunction

  // SEEDED NOISE
  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  function automatic real ktc(input real capacitance);
    return noise_on ? $sqrt(BOLTZMANN * temperature_k / capacitance) * gaussian() : 0.0;
  endfunction

  task automatic seed(input longint unsigned value);
    random_state = value * 64'h9e3779b97f4a7c15 + 64'h2545f4914f6cdd1d;
    if (random_state == 0) random_state = 64'h1;
    repeat (4) void'(uniform());
  endtask

  // SAMPLER
  // Pedestal and droop are interpolated between the three simulated inputs.
  function automatic real interpolate(input real x, input real low, input real mid, input real high);
    if (x <= input_level_v[1])
      return low + (mid - low) * (x - input_level_v[0]) / (input_level_v[1] - input_level_v[0]);
    return mid + (high - mid) * (x - input_level_v[1]) / (input_level_v[2] - input_level_v[1]);
  endfunction

  function automatic real pedestal(input real x);
    return interpolate(x, pedestal_v[0], pedestal_v[1], pedestal_v[2]);
  endfunction

  // Droop is interpolated over hold at each simulated vin, then over vin.
  function automatic real droop(input real held, input real x);
    real at_vin[3];
    for (int v = 0; v < 3; v++)
      at_vin[v] = interpolate(held, droop_v_per_s[0][v], droop_v_per_s[1][v], droop_v_per_s[2][v]);
    return interpolate(x, at_vin[0], at_vin[1], at_vin[2]);
  endfunction

  // CHARGE EXCHANGE
  // Two nodes joined by a switch: their difference decays with the pair's time constant, and the
  // charge that moves leaves one node and reaches the other.
  task automatic exchange(inout real va, inout real vb, input real ca, input real cb, input real decay);
    real charge;
    charge = (va - vb) * ca * cb / (ca + cb) * (1.0 - decay);
    va -= charge / ca;
    vb += charge / cb;
  endtask

  // Nodes move over dt seconds with the switches as they were since the last update.
  task automatic advance(input real dt);
    real ca, h, leakage_charge, joined;
    int steps;
    ca = c1_total(trim);
    if (closed[0]) v_hold = vin;
    if (closed[1]) v_c1 = vref_v + (v_c1 - vref_v) * $exp(-dt / precharge_tau_s);
    if (closed[2]) v_c1 = v_c1 * $exp(-dt / precharge_tau_s);
    if (closed[3]) v_dac = vref_v + (v_dac - vref_v) * $exp(-dt / precharge_tau_s);
    if (closed[4]) v_dac = v_dac * $exp(-dt / precharge_tau_s);

    if (closed[5] && !closed[6]) exchange(v_c1, v_dac, ca, c2_f, $exp(-dt / share_tau_s));
    if (closed[5] && closed[6]) begin
      steps = 20;
      h = dt / steps;
      repeat (steps) begin
        exchange(v_c1, v_dac, ca, c2_f, $exp(-h / share_tau_s));
        exchange(v_dac, v_hold, c2_f, cs_f, $exp(-h / copy_tau_s));
      end
    end
    if (!closed[5] && closed[6]) exchange(v_dac, v_hold, c2_f, cs_f, $exp(-dt / copy_tau_s));

    if (!closed[0] && !closed[6]) v_hold += droop(v_hold, vin) * dt;

    // The leakage current onto dac spreads over every node that dac is joined to.
    if (!closed[3] && !closed[4]) begin
      leakage_charge = dac_droop_v_per_s * c2_f * dt;
      joined = c2_f + (closed[5] ? ca : 0.0) + (closed[6] ? cs_f : 0.0);
      v_dac += leakage_charge / joined;
      if (closed[5]) v_c1 += leakage_charge / joined;
      if (closed[6]) v_hold += leakage_charge / joined;
    end
  endtask

  // Errors and kT/C noise left on the nodes by the switches that open now.
  task automatic open_switches(input logic [8:0] opened);
    real ca;
    ca = c1_total(trim);
    if (opened[0]) v_hold = vin + pedestal(vin) + ktc(cs_f);
    if (opened[1]) v_c1 += c1_ref_error_v + ktc(ca);
    if (opened[2]) v_c1 += c1_gnd_error_v + ktc(ca);
    if (opened[3]) v_dac += c2_ref_error_v + ktc(c2_f);
    if (opened[4]) v_dac += c2_gnd_error_v + ktc(c2_f);
    if (opened[5]) begin
      v_dac += share_error_v + ktc(c2_f);
      v_c1 += ktc(ca);
    end
    if (opened[6]) v_hold += copy_error_v + ktc(cs_f);
  endtask

  // GRISAR_CORE CELLS
  // The sequencer's registers change one clock-to-output delay after the edge, after the clock
  // gates have closed. Without that delay a precharge or the latch would pulse at the rising edge.
  logic share_level;
  logic clock_low;
  logic c1_ref_level, c1_gnd_level, c2_ref_level, c2_gnd_level, latch_level;

  always @(c1_ref) c1_ref_level <= #(REGISTER_DELAY) c1_ref;
  always @(c1_gnd) c1_gnd_level <= #(REGISTER_DELAY) c1_gnd;
  always @(c2_ref) c2_ref_level <= #(REGISTER_DELAY) c2_ref;
  always @(c2_gnd) c2_gnd_level <= #(REGISTER_DELAY) c2_gnd;
  always @(latch) latch_level <= #(REGISTER_DELAY) latch;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) share_level <= 1'b0;
    else share_level <= #(REGISTER_DELAY) share_next;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) copy_on <= 1'b0;
    else copy_on <= #(REGISTER_DELAY) copy_next;

  always @(share_level) share_on <= #(SHARE_DELAY) share_level;
  always @(clk) clock_low <= #(GATE_DELAY) !clk;
  always @(sample) sample_on <= #(REGISTER_DELAY + GATE_DELAY) sample;

  assign c1_ref_on = c1_ref_level & clock_low;
  assign c1_gnd_on = c1_gnd_level & clock_low;
  assign c2_ref_on = c2_ref_level & clock_low;
  assign c2_gnd_on = c2_gnd_level & clock_low;
  assign latch_on = latch_level & clock_low;

  initial begin
    share_on = 1'b0;
    clock_low = 1'b0;
    sample_on = 1'b0;
    comp = 1'b0;
    {c1_ref_level, c1_gnd_level, c2_ref_level, c2_gnd_level, latch_level} = '0;
  end

  // NODE UPDATES AND COMPARATOR
  logic [8:0] now_closed;
  assign now_closed = {latch_on, 1'b0, copy_on, share_on, c2_gnd_on, c2_ref_on, c1_gnd_on, c1_ref_on, sample_on};

  // The StrongARM latch decides when its clock rises, and the set-reset latch keeps the result.
  always @(now_closed) begin
    real difference, dac_before;
    dac_before = v_dac;
    advance(($realtime - last_time) * 1e-9);
    last_time = $realtime;
    open_switches(closed & ~now_closed);

    // A floating hold follows part of every move of dac and vin.
    if (!closed[0] && !closed[6]) v_hold += dac_coupling * (v_dac - dac_before) + vin_coupling * (vin - vin_seen);
    vin_seen = vin;
    if (now_closed[8] && !closed[8]) begin
      difference = v_hold - v_dac - comparator_offset_v - offset_shift_v;
      if (noise_on) difference += comparator_noise_v * gaussian();
      comp <= #(DECISION_DELAY) (difference > 0.0);
    end
    closed = now_closed;
  end

endmodule
