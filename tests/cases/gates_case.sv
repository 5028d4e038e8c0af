// Gate netlist test case

`timescale 1ns / 1ps

module gates_case (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       select,
    input  logic [1:0] data,
    output logic [1:0] count,
    output logic       late,
    output logic       first,
    output logic       second,
    output logic       picked
);

  // Counter reset to 3, loaded from data
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= 2'd3;
    else if (load) count <= data;
    else count <= count + 2'd1;

  // Falling-edge copy of the count's low bit
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) late <= 1'b0;
    else late <= count[0];

  // Two outputs of the same register, and a selected data bit
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first  <= 1'b0;
      second <= 1'b0;
      picked <= 1'b0;
    end else begin
      first  <= select;
      second <= select;
      picked <= select ? data[1] : data[0];
    end

endmodule
