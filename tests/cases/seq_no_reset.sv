// Sequencer with no reset on its outputs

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

  // Reset the synchroniser and the count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync   <= 2'b00;
      cycles <= '0;
    end else begin
      sync   <= {sync[0], en};
      cycles <= sync[1] ? cycles + 10'd1 : '0;
    end
  end

  // Register the outputs on the clock alone
  always_ff @(posedge clk) begin
    pd    <= !sync[1];
    rst   <= !(sync[1] && cycles >= 10'd148);
    ready <= sync[1] && cycles >= 10'd498;
  end

endmodule
