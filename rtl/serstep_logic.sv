`timescale 1ns / 1ps

module serstep_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  bist_first,
    input  logic [4:0]  bist_last,
    input  logic        bist_cycles,
    input  logic [7:0]  code,
    input  logic        bist_start,
    output logic        bist_busy,
    output logic        bist_done,
    output logic        bist_error,
    input  logic [4:0]  result_sel,
    output logic [9:0]  result,
    output logic [14:0] t_sel,
    output logic [3:0]  b_sel,
    output logic        tm,
    output logic        s1,
    output logic        s2,
    output logic        be0,
    output logic        be1,
    output logic        sten,
    input  logic        cko
);

  localparam int MEASUREMENTS = 20;
  localparam int STATUS_SELECT = 20;
  localparam int WARMUP_CLOCKS = 20;
  localparam int SETTLE_CLOCKS = 10;
  localparam int GATE_CLOCKS = 40;
  localparam int READ_TIMEOUT_CLOCKS = 20;
  localparam int EXIT_CLOCKS = 20;
  localparam logic [9:0] MIN_GATE_COUNT = 10'd8;

  typedef enum logic [3:0] {
    ST_IDLE,
    ST_WARMUP,
    ST_NEXT,
    ST_SETTLE_A,
    ST_GATE_DOWN,
    ST_CLOSE_S2,
    ST_STEP_CODE,
    ST_SETTLE_B,
    ST_GATE_UP,
    ST_READ_LAST,
    ST_EXIT
  } state_t;

  // measurement table

  function automatic logic [18:0] pattern_a(input logic [4:0] index);
    case (index)
      5'd1: pattern_a = {15'd0, 4'd0};
      5'd2: pattern_a = {15'd0, 4'd1};
      5'd3: pattern_a = {15'd0, 4'd3};
      5'd4: pattern_a = {15'd0, 4'd7};
      default: pattern_a = {15'd0, 4'd15};
    endcase
  endfunction

  function automatic logic [18:0] pattern_b(input logic [4:0] index);
    case (index)
      5'd0: pattern_b = {15'd0, 4'd15};
      5'd1: pattern_b = {15'd0, 4'd1};
      5'd2: pattern_b = {15'd0, 4'd2};
      5'd3: pattern_b = {15'd0, 4'd4};
      5'd4: pattern_b = {15'd0, 4'd8};
      default: pattern_b = {15'd1 << (index - 5'd5), 4'd0};
    endcase
  endfunction

  function automatic logic [1:0] bias_enable(input logic [4:0] index);
    case (index)
      5'd1, 5'd2, 5'd3: bias_enable = 2'b11;
      5'd4: bias_enable = 2'b01;
      default: bias_enable = 2'b00;
    endcase
  endfunction

  function automatic logic [14:0] thermometer(input logic [3:0] msbs);
    for (int i = 0; i < 15; i++) thermometer[i] = (msbs > i);
  endfunction

  // reset and start synchronisers

  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  logic [2:0] start_sync;
  logic       start_edge;

  // reset to ones to avoid taking a start held high through reset as an edge
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) start_sync <= 3'b111;
    else start_sync <= {start_sync[1:0], bist_start};
  end

  assign start_edge = start_sync[1] & ~start_sync[2];

  // counter in the cko domain

  logic       gate;
  logic       count_down;
  logic       counter_clear;
  logic       gate_seen;
  logic [9:0] count_now;

  serstep_counter counter (
      .cko       (cko),
      .clear     (counter_clear),
      .gate      (gate),
      .count_down(count_down),
      .gate_seen (gate_seen),
      .count     (count_now)
  );

  logic [1:0] returned_sync;
  logic       gate_returned;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) returned_sync <= 2'b00;
    else returned_sync <= {returned_sync[0], gate_seen};
  end

  assign gate_returned = returned_sync[1];

  // sequencer

  state_t     state;
  logic [5:0] timer;
  logic [4:0] read_timer;
  logic       read_pending;
  logic [4:0] index;
  logic [4:0] last_index;
  logic       single_cycle;
  logic       second_cycle;
  logic [9:0] count_last;
  logic [9:0] gate_count;
  logic [8:0] gate_count_clipped;
  logic [8:0] min_count;
  logic       first_gate;
  logic       range_valid;
  logic [9:0] results[MEASUREMENTS];

  assign gate_count = count_down ? count_last - count_now : count_now - count_last;
  assign gate_count_clipped = gate_count[9] ? 9'h1ff : gate_count[8:0];
  assign range_valid = (bist_first <= bist_last) && (bist_last < MEASUREMENTS);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= ST_IDLE;
      timer <= '0;
      read_timer <= '0;
      read_pending <= 1'b0;
      index <= '0;
      last_index <= '0;
      single_cycle <= 1'b0;
      second_cycle <= 1'b0;
      count_last <= '0;
      min_count <= '0;
      first_gate <= 1'b1;
      gate <= 1'b0;
      count_down <= 1'b1;
      counter_clear <= 1'b1;
      bist_busy <= 1'b0;
      bist_done <= 1'b0;
      bist_error <= 1'b0;
      t_sel <= '0;
      b_sel <= '0;
      tm <= 1'b0;
      s1 <= 1'b0;
      s2 <= 1'b0;
      be0 <= 1'b0;
      be1 <= 1'b0;
      sten <= 1'b0;
      for (int i = 0; i < MEASUREMENTS; i++) results[i] <= '0;
    end else begin

      // gate read, after the returned enable is seen low
      if (read_pending) begin
        if (!gate_returned || read_timer == READ_TIMEOUT_CLOCKS - 1) begin
          read_pending <= 1'b0;
          count_last <= count_now;
          count_down <= ~count_down;
          first_gate <= 1'b0;
          if (first_gate || gate_count_clipped < min_count) min_count <= gate_count_clipped;
          if (gate_returned || gate_count < MIN_GATE_COUNT) bist_error <= 1'b1;
        end
        read_timer <= read_timer + 5'd1;
      end else begin
        read_timer <= '0;
      end

      if (timer != 0) timer <= timer - 6'd1;

      case (state)
        ST_IDLE: begin
          {t_sel, b_sel} <= {thermometer(code[7:4]), code[3:0]};
          if (start_edge) begin
            bist_done <= 1'b0;
            bist_error <= 1'b0;
            min_count <= '0;
            first_gate <= 1'b1;
            if (range_valid) begin
              index <= bist_first;
              last_index <= bist_last;
              single_cycle <= bist_cycles;
              bist_busy <= 1'b1;
              tm <= 1'b1;
              sten <= 1'b1;
              s1 <= 1'b1;
              {t_sel, b_sel} <= pattern_a(bist_first);
              {be1, be0} <= bias_enable(bist_first);
              timer <= 6'(WARMUP_CLOCKS - 1);
              state <= ST_WARMUP;
            end else begin
              bist_done <= 1'b1;
              bist_error <= 1'b1;
            end
          end
        end

        ST_WARMUP: begin
          if (timer == 0) begin
            counter_clear <= 1'b0;
            count_last <= '0;
            count_down <= 1'b1;
            second_cycle <= 1'b0;
            s1 <= 1'b1;
            timer <= 6'(SETTLE_CLOCKS - 1);
            state <= ST_SETTLE_A;
          end
        end

        ST_NEXT: begin
          counter_clear <= 1'b0;
          {t_sel, b_sel} <= pattern_a(index);
          {be1, be0} <= bias_enable(index);
          s1 <= 1'b1;
          s2 <= 1'b0;
          timer <= 6'(SETTLE_CLOCKS - 1);
          state <= ST_SETTLE_A;
        end

        ST_SETTLE_A: begin
          if (timer == 0) begin
            gate <= 1'b1;
            timer <= 6'(GATE_CLOCKS - 1);
            state <= ST_GATE_DOWN;
          end
        end

        ST_GATE_DOWN: begin
          if (timer == 0) begin
            gate <= 1'b0;
            s1 <= 1'b0;
            read_pending <= 1'b1;
            state <= ST_CLOSE_S2;
          end
        end

        ST_CLOSE_S2: begin
          s2 <= 1'b1;
          state <= ST_STEP_CODE;
        end

        ST_STEP_CODE: begin
          {t_sel, b_sel} <= pattern_b(index);
          timer <= 6'(SETTLE_CLOCKS - 1);
          state <= ST_SETTLE_B;
        end

        // the up gate waits for the down gate's read, which a slow ICO can delay past the settle
        ST_SETTLE_B: begin
          if (timer == 0 && !read_pending) begin
            gate <= 1'b1;
            timer <= 6'(GATE_CLOCKS - 1);
            state <= ST_GATE_UP;
          end
        end

        // s2 stays closed until s1 closes again, so the dac output is never left without a sink
        ST_GATE_UP: begin
          if (timer == 0) begin
            gate <= 1'b0;
            read_pending <= 1'b1;
            state <= ST_READ_LAST;
          end
        end

        ST_READ_LAST: begin
          if (!read_pending) begin
            if (!single_cycle && !second_cycle) begin
              second_cycle <= 1'b1;
              {t_sel, b_sel} <= pattern_a(index);
              s1 <= 1'b1;
              s2 <= 1'b0;
              timer <= 6'(SETTLE_CLOCKS - 1);
              state <= ST_SETTLE_A;
            end else begin
              results[index] <= count_last;
              counter_clear <= 1'b1;
              count_last <= '0;
              count_down <= 1'b1;
              second_cycle <= 1'b0;
              // the bias sources turn off and the user code returns on one clock, so the
              // output stage never has to sink the array's current through iin
              if (index == last_index) begin
                sten <= 1'b0;
                tm <= 1'b0;
                s2 <= 1'b0;
                {be1, be0} <= 2'b00;
                {t_sel, b_sel} <= {thermometer(code[7:4]), code[3:0]};
                timer <= 6'(EXIT_CLOCKS - 1);
                state <= ST_EXIT;
              end else begin
                index <= index + 5'd1;
                state <= ST_NEXT;
              end
            end
          end
        end

        // done waits for vbp and vbc to recover from the bias sources turning off
        ST_EXIT: begin
          {t_sel, b_sel} <= {thermometer(code[7:4]), code[3:0]};
          if (timer == 0) begin
            bist_busy <= 1'b0;
            bist_done <= 1'b1;
            state <= ST_IDLE;
          end
        end

        default: state <= ST_IDLE;
      endcase
    end
  end

  // result and status read-out

  always_comb begin
    if (result_sel < MEASUREMENTS) result = results[result_sel];
    else if (result_sel == STATUS_SELECT) result = {bist_error, min_count};
    else result = '0;
  end

endmodule
