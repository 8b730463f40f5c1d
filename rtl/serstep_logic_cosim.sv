`timescale 1ns / 1ps

// the outputs are split in two because ngspice's ivlng shim hangs on a port wider than 32 bits
module serstep_logic_cosim (
    input  logic [27:0] inputs,
    output logic [24:0] controls,
    output logic [12:0] status
);

  serstep_logic logic_core (
      .clk        (inputs[27]),
      .rst_n      (inputs[26]),
      .bist_start (inputs[25]),
      .cko        (inputs[24]),
      .bist_cycles(inputs[23]),
      .bist_first (inputs[22:18]),
      .bist_last  (inputs[17:13]),
      .code       (inputs[12:5]),
      .result_sel (inputs[4:0]),
      .tm         (controls[24]),
      .s1         (controls[23]),
      .s2         (controls[22]),
      .be0        (controls[21]),
      .be1        (controls[20]),
      .sten       (controls[19]),
      .t_sel      (controls[18:4]),
      .b_sel      (controls[3:0]),
      .bist_busy  (status[12]),
      .bist_done  (status[11]),
      .bist_error (status[10]),
      .result     (status[9:0])
  );

endmodule
