// Sequencer with ready a cycle early

`timescale 1ns/1ps

module mitwell_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic pd,
  output logic rst,
  output logic ready
);

  logic [1:0] sync;
  logic [9:0] cycles;

  // Raise ready at 499 cycles instead of 500
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync   <= 2'b00;
      cycles <= '0;
      pd     <= 1'b1;
      rst    <= 1'b1;
      ready  <= 1'b0;
    end else begin
      sync   <= {sync[0], en};
      cycles <= sync[1] ? cycles + 10'd1 : '0;
      pd     <= !sync[1];
      rst    <= !(sync[1] && cycles >= 10'd148);
      ready  <= sync[1] && cycles >= 10'd497;
    end
  end

endmodule
