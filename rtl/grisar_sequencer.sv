// Calibration and conversion sequencer of the Grisar SAR ADC.
`timescale 1ns / 1ps

module grisar_sequencer #(
    parameter int WAIT_CYCLES = 16,
    parameter int FIRST_PASSES = 3,   // copy passes of a decision's first vote group
    parameter int LATER_PASSES = 1,   // Cs already holds nearly the same voltage
    parameter int GROUPS = 3,
    parameter int GROUP_VOTES = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,          // 1 when hold is above dac
    input  logic       trim_load,
    input  logic [5:0] trim_in,
    output logic       sample,
    output logic       c1_ref,
    output logic       c1_gnd,
    output logic       c2_ref,
    output logic       c2_gnd,
    output logic       share_next,    // share and copy are put out one cycle ahead, for the
    output logic       copy_next,     // kit flip-flops in grisar_core
    output logic       latch,
    output logic [5:0] trim,
    output logic       cal_done,
    output logic [7:0] data,
    output logic       valid
);

  // STATE
  typedef enum logic [1:0] {WAITING, CALIBRATING, CONVERTING} mode_t;

  localparam int VOTES = GROUPS * GROUP_VOTES;
  localparam int CONVERSION_CYCLES = 100;
  localparam int SAMPLE_CYCLES = 10;
  localparam int TRIAL_END = 90;

  mode_t      mode, mode_next;
  logic [8:0] count, count_next;          // wait cycles, or cycle of a conversion
  logic       search, search_next;        // 1 while the capacitor roles are exchanged
  logic [2:0] bit_index, bit_index_next;  // trim bit under test
  logic [1:0] group, group_next;
  logic [3:0] step, step_next;            // step within a vote group
  logic [3:0] votes, votes_next;          // comparator ones in this decision
  logic [5:0] code, code_next;            // trim code under test
  logic [5:0] first_result, first_result_next;
  logic [2:0] trial, trial_next;          // conversion bit under trial
  logic [4:0] trial_step, trial_step_next;
  logic [7:0] sar, sar_next;
  logic [7:0] data_next;
  logic       valid_next, cal_done_next;

  // Decoded switch levels for the next cycle. grisar_core gates the precharges and latch with the
  // clock's low half, registers share on the rising edge and copy on the falling edge.
  logic sample_d, c1_ref_d, c1_gnd_d, c2_ref_d, c2_gnd_d, share_d, copy_d, latch_d;

  // A copy pass is one precharge cycle and two share cycles. Copy is decoded in the second share
  // cycle, and its falling-edge register closes it half a cycle earlier, once dac has settled.
  localparam int PASS_CYCLES = 3;

  function automatic logic [3:0] passes(input logic [1:0] g);
    return (g == 2'd0) ? 4'(FIRST_PASSES) : 4'(LATER_PASSES);
  endfunction

  function automatic logic [3:0] group_length(input logic [1:0] g);
    return 4'(PASS_CYCLES * passes(g) + 2 + GROUP_VOTES);
  endfunction

  function automatic logic [1:0] pass_phase(input logic [8:0] cycle);
    return 2'(cycle % PASS_CYCLES);
  endfunction

  logic [3:0] group_steps;
  logic       vote_cycle;
  logic       last_step;
  logic       decision_done;
  logic       majority, keep_bit;
  logic [5:0] decided_code;
  logic [7:0] result_sum;

  assign group_steps = group_length(group);
  assign vote_cycle = (mode == CALIBRATING) && (step >= group_steps - 4'(GROUP_VOTES));
  assign last_step = (step == group_steps - 4'd1);
  assign decision_done = vote_cycle && last_step && (group == 2'(GROUPS - 1));
  assign majority = (votes + 4'(comp)) > 4'(VOTES / 2);

  // In the first search a high comparator means C1 is too large; in the second the roles are exchanged.
  assign keep_bit = (majority ^ search) == 1'b0;
  assign decided_code = keep_bit ? code : (code & ~(6'd1 << bit_index));
  assign result_sum = 8'(first_result) + 8'(decided_code) + 8'd2;

  // NEXT STATE
  always_comb begin
    mode_next = mode;
    count_next = count;
    search_next = search;
    bit_index_next = bit_index;
    group_next = group;
    step_next = step;
    votes_next = votes;
    code_next = code;
    first_result_next = first_result;
    trial_next = trial;
    trial_step_next = trial_step;
    sar_next = sar;
    data_next = data;
    valid_next = 1'b0;
    cal_done_next = cal_done;

    case (mode)
      WAITING: begin
        count_next = count + 9'd1;
        if (count == 9'(WAIT_CYCLES - 1)) begin
          count_next = '0;
          if (trim_load) begin
            code_next = trim_in;
            cal_done_next = 1'b1;
            mode_next = CONVERTING;
          end else begin
            mode_next = CALIBRATING;
            code_next = 6'b100000;
            bit_index_next = 3'd5;
            search_next = 1'b0;
            group_next = '0;
            step_next = '0;
            votes_next = '0;
          end
        end
      end

      CALIBRATING: begin
        step_next = step + 4'd1;
        if (vote_cycle) votes_next = votes + 4'(comp);
        if (last_step) begin
          step_next = '0;
          group_next = group + 2'd1;
        end
        if (decision_done) begin
          group_next = '0;
          votes_next = '0;
          code_next = decided_code;
          if (bit_index != 3'd0) begin
            bit_index_next = bit_index - 3'd1;
            code_next = decided_code | (6'd1 << (bit_index - 3'd1));
          end else if (!search) begin
            first_result_next = decided_code;
            search_next = 1'b1;
            bit_index_next = 3'd5;
            code_next = 6'b100000;
          end else begin
            // Each search ends half a step short on average, so half a step is added before rounding.
            code_next = result_sum[7] ? 6'd63 : result_sum[6:1];
            cal_done_next = 1'b1;
            mode_next = CONVERTING;
            count_next = '0;
          end
        end
      end

      CONVERTING: begin
        count_next = (count == 9'(CONVERSION_CYCLES - 1)) ? 9'd0 : count + 9'd1;
        if (count == 9'(SAMPLE_CYCLES - 1)) begin
          trial_next = 3'd7;
          trial_step_next = '0;
          sar_next = 8'b1000_0000;
        end else if (count >= 9'(SAMPLE_CYCLES) && count < 9'(TRIAL_END)) begin
          trial_step_next = trial_step + 5'd1;
          if (trial_step == 5'(2 * (8 - trial))) begin
            sar_next[trial] = comp;
            if (trial != 3'd0) sar_next[trial - 3'd1] = 1'b1;
            trial_next = trial - 3'd1;
            trial_step_next = '0;
          end
        end
        if (count == 9'(TRIAL_END - 1)) begin
          data_next = {sar[7:1], comp};
          valid_next = 1'b1;
        end
      end

      default: mode_next = WAITING;
    endcase
  end

  // SWITCH DECODE
  logic [3:0] decode_step;
  logic [3:0] decode_passes;
  logic [1:0] phase;
  logic       first_ref, second_ref;
  logic [2:0] bit_position;
  logic       bit_value;

  always_comb begin
    sample_d = 1'b0;
    c1_ref_d = 1'b0;
    c1_gnd_d = 1'b0;
    c2_ref_d = 1'b0;
    c2_gnd_d = 1'b0;
    share_d = 1'b0;
    copy_d = 1'b0;
    latch_d = 1'b0;
    decode_step = step_next;
    decode_passes = passes(group_next);
    phase = 2'd0;
    first_ref = 1'b0;
    second_ref = 1'b0;
    bit_position = trial_next + 3'(trial_step_next >> 1);
    bit_value = sar_next[bit_position];

    case (mode_next)
      // Copy passes on code 32 while the bias settles, so that Cs already holds the first result.
      WAITING: begin
        if (count_next != '0) begin
          phase = pass_phase(count_next - 9'd1);
          first_ref = (phase == 2'd0);
          share_d = (phase != 2'd0);
          copy_d = (phase == 2'd2);
        end
      end

      CALIBRATING: begin
        if (decode_step < PASS_CYCLES * decode_passes) begin
          phase = pass_phase(9'(decode_step));
          first_ref = (phase == 2'd0);
          share_d = (phase != 2'd0);
          copy_d = (phase == 2'd2);
        end else if (decode_step < PASS_CYCLES * decode_passes + 2) begin
          second_ref = (decode_step == PASS_CYCLES * decode_passes);
          share_d = !second_ref;
        end else begin
          latch_d = 1'b1;
        end
      end

      CONVERTING: begin
        if (count_next < 9'(SAMPLE_CYCLES)) begin
          // C2 reset after the first sampling cycle, so that dac is at vss when hold samples and
          // the reset never closes within a cycle of a share opening.
          sample_d = 1'b1;
          c2_gnd_d = (count_next != '0);
        end else if (count_next < 9'(TRIAL_END)) begin
          if (trial_step_next == 5'(2 * (8 - trial_next))) begin
            latch_d = 1'b1;
          end else if (trial_step_next[0]) begin
            share_d = 1'b1;
          end else begin
            c1_ref_d = bit_value;
            c1_gnd_d = !bit_value;
            c2_gnd_d = (trial_step_next == 5'd0);
          end
        end
      end

      default: ;
    endcase

    // The first capacitor charges to vref in the copy passes, the second in the compared share.
    if (first_ref) begin
      c1_ref_d = !search_next;
      c2_gnd_d = !search_next;
      c2_ref_d = search_next;
      c1_gnd_d = search_next;
    end
    if (second_ref) begin
      c2_ref_d = !search_next;
      c1_gnd_d = !search_next;
      c1_ref_d = search_next;
      c2_gnd_d = search_next;
    end
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode <= WAITING;
      count <= '0;
      search <= 1'b0;
      bit_index <= '0;
      group <= '0;
      step <= '0;
      votes <= '0;
      code <= 6'b100000;
      first_result <= '0;
      trial <= '0;
      trial_step <= '0;
      sar <= '0;
      data <= '0;
      valid <= 1'b0;
      cal_done <= 1'b0;
      sample <= 1'b0;
      c1_ref <= 1'b0;
      c1_gnd <= 1'b0;
      c2_ref <= 1'b0;
      c2_gnd <= 1'b0;
      latch <= 1'b0;
    end else begin
      mode <= mode_next;
      count <= count_next;
      search <= search_next;
      bit_index <= bit_index_next;
      group <= group_next;
      step <= step_next;
      votes <= votes_next;
      code <= code_next;
      first_result <= first_result_next;
      trial <= trial_next;
      trial_step <= trial_step_next;
      sar <= sar_next;
      data <= data_next;
      valid <= valid_next;
      cal_done <= cal_done_next;
      sample <= sample_d;
      c1_ref <= c1_ref_d;
      c1_gnd <= c1_gnd_d;
      c2_ref <= c2_ref_d;
      c2_gnd <= c2_gnd_d;
      latch <= latch_d;
    end
  end

  assign trim = code;
  assign share_next = share_d;
  assign copy_next = copy_d;

endmodule
