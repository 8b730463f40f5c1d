`timescale 1ns / 1ps

// ngspice's ivlng shim hangs on a port wider than 32 bits, so the inputs and the controls
// each come in two ports
module serstep10_logic_cosim (
    input  logic [16:0] inputs,
    input  logic [15:0] selects,
    output logic [10:0] controls,
    output logic [30:0] thermometer,
    output logic [15:0] status
);

  serstep10_logic logic_core (
      .clk        (inputs[16]),
      .rst_n      (inputs[15]),
      .bist_start (inputs[14]),
      .cko        (inputs[13]),
      .bist_cycles(inputs[12]),
      .bist_first (inputs[11:6]),
      .bist_last  (inputs[5:0]),
      .code       (selects[15:6]),
      .result_sel (selects[5:0]),
      .tm         (controls[10]),
      .s1         (controls[9]),
      .s2         (controls[8]),
      .be0        (controls[7]),
      .be1        (controls[6]),
      .sten       (controls[5]),
      .b_sel      (controls[4:0]),
      .t_sel      (thermometer),
      .bist_busy  (status[15]),
      .bist_done  (status[14]),
      .bist_error (status[13]),
      .result     (status[12:0])
  );

endmodule
