// Testbench that does not compile

`timescale 1ns/1ps

module seq_syntax_error;
  logic clk
  initial $display("failures = 0");
endmodule
