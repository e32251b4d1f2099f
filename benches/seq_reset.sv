// mitwell sequencer reset test

`timescale 1ns/1ps

module seq_reset;

  localparam real PERIOD     = 100.0;
  localparam real RESET_AT   = 10.0;
  localparam real CLOCK_AT   = 200.0;
  localparam real DISABLE_AT = 500.0;
  localparam real RELEASE_AT = 1080.0;
  localparam real ENABLE_AT  = 2080.0;
  localparam real STOP_AT    = 3080.0;

  // Leave every input unknown from time zero
  logic clk;
  logic rst_n;
  logic en;
  logic pd;
  logic rst;
  logic ready;

  mitwell_seq sequencer (
    .clk(clk), .rst_n(rst_n), .en(en), .pd(pd), .rst(rst), .ready(ready)
  );

  int   samples = 0;
  int   unknowns = 0;
  int   pd_unknowns = 0;
  int   rst_unknowns = 0;
  int   ready_unknowns = 0;
  logic counting = 1'b0;

  // Count one output
  // Each bit is tested alone, because $isunknown on a concatenation of the
  // outputs was seen to return 1 for known values in Icarus.
  task automatic sample(input string when);
    samples = samples + 1;
    if (pd === 1'bx || pd === 1'bz) begin
      pd_unknowns = pd_unknowns + 1;
      if (pd_unknowns == 1)
        $display("%8.1f ns: pd first unknown (%s)", $realtime, when);
    end
    if (rst === 1'bx || rst === 1'bz) begin
      rst_unknowns = rst_unknowns + 1;
      if (rst_unknowns == 1)
        $display("%8.1f ns: rst first unknown (%s)", $realtime, when);
    end
    if (ready === 1'bx || ready === 1'bz) begin
      ready_unknowns = ready_unknowns + 1;
      if (ready_unknowns == 1)
        $display("%8.1f ns: ready first unknown (%s)", $realtime, when);
    end
  endtask

  // Sample every nanosecond and on every change
  initial begin
    #(RESET_AT + 1.0);
    counting = 1'b1;
    $display("%8.1f ns: counting starts", $realtime);
    while ($realtime < STOP_AT) begin
      sample("periodic");
      #1;
    end
    counting = 1'b0;
  end

  always @(pd or rst or ready)
    if (counting)
      sample("change");

  // Run the clock from well after the count starts
  // x to 0 is no rising edge, so the first rising edge comes half a period
  // after CLOCK_AT and cannot set a register before the count begins.
  initial begin
    #(CLOCK_AT);
    clk = 1'b0;
    $display("%8.1f ns: clock starts", $realtime);
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  // Drive reset and enable
  // rst_n goes from unknown to 0 after time zero, because an initial value
  // at declaration never fires the asynchronous reset in Icarus.
  initial begin
    #(RESET_AT);
    rst_n = 1'b0;
    $display("%8.1f ns: rst_n falls", $realtime);
    #(DISABLE_AT - RESET_AT);
    en = 1'b0;
    $display("%8.1f ns: en 0", $realtime);
    #(RELEASE_AT - DISABLE_AT);
    rst_n = 1'b1;
    $display("%8.1f ns: rst_n released", $realtime);
    #(ENABLE_AT - RELEASE_AT);
    en = 1'b1;
    $display("%8.1f ns: en 1", $realtime);
    #(STOP_AT - ENABLE_AT + 1.0);

    unknowns = pd_unknowns + rst_unknowns + ready_unknowns;
    $display("pd unknown in %0d samples, rst in %0d, ready in %0d",
             pd_unknowns, rst_unknowns, ready_unknowns);
    $display("final outputs pd %b, rst %b, ready %b", pd, rst, ready);
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
