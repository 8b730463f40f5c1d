`timescale 1ns / 1ps

module serstep10_logic #(
    parameter int CYCLES = 16,
    // the 160 ua master brings vbp back from a bias kick with a time constant under 1 us
    parameter int WARMUP_CLOCKS = 60,
    parameter int BIAS_WAIT_CLOCKS = 60,
    parameter int SETTLE_CLOCKS = 10,
    parameter int GATE_CLOCKS = 40,
    parameter int EXIT_CLOCKS = 60,
    parameter int READ_TIMEOUT_CLOCKS = 20
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  bist_first,
    input  logic [5:0]  bist_last,
    input  logic        bist_cycles,
    input  logic [9:0]  code,
    input  logic        bist_start,
    output logic        bist_busy,
    output logic        bist_done,
    output logic        bist_error,
    input  logic [5:0]  result_sel,
    output logic [12:0] result,
    output logic [30:0] t_sel,
    output logic [4:0]  b_sel,
    output logic        tm,
    output logic        s1,
    output logic        s2,
    output logic        be0,
    output logic        be1,
    output logic        sten,
    input  logic        cko
);

  // ib0 and ib1 are 8 and 4 ua, 32 and 16 units of the 10-bit array
  serstep_logic #(
      .THERMO_SEGMENTS    (31),
      .BINARY_SEGMENTS    (5),
      .CYCLES             (CYCLES),
      .COUNT_BITS         (13),
      .WARMUP_CLOCKS      (WARMUP_CLOCKS),
      .BIAS_WAIT_CLOCKS   (BIAS_WAIT_CLOCKS),
      .SETTLE_CLOCKS      (SETTLE_CLOCKS),
      .GATE_CLOCKS        (GATE_CLOCKS),
      .EXIT_CLOCKS        (EXIT_CLOCKS),
      .READ_TIMEOUT_CLOCKS(READ_TIMEOUT_CLOCKS),
      .BIAS0_UNITS        (32),
      .BIAS1_UNITS        (16)
  ) core (
      .*
  );

endmodule
