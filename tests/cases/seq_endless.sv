// Testbench that never ends

`timescale 1ns/1ps

module seq_endless;
  logic clk = 1'b0;
  always #1 clk = ~clk;
endmodule
