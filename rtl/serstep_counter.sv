`timescale 1ns / 1ps

module serstep_counter #(
    parameter int WIDTH = 10
) (
    input  logic             cko,
    input  logic             clear,
    input  logic             gate,
    input  logic             count_down,
    output logic             gate_seen,
    output logic [WIDTH-1:0] count
);

  logic [1:0] release_sync;
  logic [1:0] gate_sync;
  logic       counter_reset_n;

  // the clear releases on cko, which holds the count at zero while the ICO is stopped
  always_ff @(posedge cko or posedge clear) begin
    if (clear) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign counter_reset_n = release_sync[1];

  // gate synchroniser
  always_ff @(posedge cko or negedge counter_reset_n) begin
    if (!counter_reset_n) gate_sync <= 2'b00;
    else gate_sync <= {gate_sync[0], gate};
  end

  assign gate_seen = gate_sync[1];

  // count_down is not synchronised because it changes only while gate_seen is low
  always_ff @(posedge cko or negedge counter_reset_n) begin
    if (!counter_reset_n) count <= '0;
    else if (gate_sync[1]) count <= count_down ? count - 1'b1 : count + 1'b1;
  end

endmodule
