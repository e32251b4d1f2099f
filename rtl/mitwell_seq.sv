// mitwell wake-up sequencer

`timescale 1ns/1ps

module mitwell_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic pd,
  output logic rst,
  output logic ready
);

  // Each event comes its number of cycles after the first clock edge that
  // samples en high. The count starts behind the synchroniser's two stages
  // and the output register adds one edge, so each threshold on the count
  // sits two below its number of cycles.
  localparam int unsigned RST_EDGE   = 150;
  localparam int unsigned READY_EDGE = 500;
  localparam int unsigned SYNC_EDGES = 2;
  localparam int unsigned RST_COUNT   = RST_EDGE - SYNC_EDGES;
  localparam int unsigned READY_COUNT = READY_EDGE - SYNC_EDGES;

  logic       en_meta;
  logic       en_sync;
  logic [8:0] count;

  // Synchronise en
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // Count cycles of enable, saturating
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= '0;
    else if (!en_sync)
      count <= '0;
    else if (count != 9'(READY_COUNT))
      count <= count + 9'd1;
  end

  // Register the outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd    <= 1'b1;
      rst   <= 1'b1;
      ready <= 1'b0;
    end else begin
      pd    <= !en_sync;
      rst   <= !(en_sync && count >= 9'(RST_COUNT));
      ready <= en_sync && count >= 9'(READY_COUNT);
    end
  end

endmodule
