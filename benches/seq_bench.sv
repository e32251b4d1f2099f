// mitwell sequencer and model testbench

`timescale 1ns/1ps

module seq_bench #(
  parameter real RF_FIXED = 6.2e6,
  parameter real RF_STEP = 0.387e6,
  parameter int  TAU_CODE = 10,
  parameter real CF      = 0.5e-12,
  parameter real GM      = 1.6e-3,
  parameter real GO      = 0.5e-6,
  parameter real C_IN    = 0.6e-12,
  parameter real C_LOAD  = 5.6e-12,
  parameter real C_DET   = 5.0e-12,
  parameter real A_BUF   = 0.98,
  parameter real OFFSET  = 0.8,
  parameter real VDD     = 3.3,
  parameter real VDDD    = 1.2
);

  localparam real PERIOD   = 100.0;
  localparam real EN_DELAY = 30.0;
  localparam real VREF     = 1.8;
  localparam real VRET     = 1.8;
  localparam real CHARGE   = 0.1e-12;

  // Timing table, in clock cycles after en changes
  localparam int SYNC_CYCLES  = 2;
  localparam int RST_CYCLES   = 150;
  localparam int READY_CYCLES = 500;

  // Output limits
  localparam real BASELINE_TOLERANCE = 2.0e-3;
  localparam real CLAMP_TOLERANCE    = 1.0e-6;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic pd;
  logic rst;
  logic ready;
  real  current = 0.0;
  real  out;

  mitwell_seq sequencer (
    .clk(clk), .rst_n(rst_n), .en(en), .pd(pd), .rst(rst), .ready(ready)
  );

  mitwell_model #(
    .RF_FIXED(RF_FIXED), .RF_STEP(RF_STEP), .TAU_CODE(TAU_CODE), .CF(CF), .GM(GM),
    .GO(GO), .C_IN(C_IN), .C_LOAD(C_LOAD),
    .C_DET(C_DET), .A_BUF(A_BUF), .OFFSET(OFFSET)
  ) model (
    .vdd(VDD), .vddd(VDDD), .vss(0.0), .in(current), .vref(VREF),
    .vret(VRET), .out(out), .pd(pd), .rst(rst)
  );

  // Run the clock, rising 50 ns into each period
  always #(PERIOD / 2.0) clk = ~clk;

  // Log every change of en
  real  change_time [0:63];
  logic change_level [0:63];
  int   changes = 0;
  real  last_edge = -1.0;
  real  last_change = -1.0;
  int   failures = 0;
  int   checks = 0;

  always @(en) begin
    if (changes < 64) begin
      change_time[changes] = $realtime;
      change_level[changes] = en;
    end
    changes = changes + 1;
    last_change = $realtime;
    if ($realtime == last_edge) begin
      $display("FAIL %0.1f ns: en changed on a clock edge", $realtime);
      failures = failures + 1;
    end
  end

  always @(posedge clk) begin
    last_edge = $realtime;
    if ($realtime == last_change) begin
      $display("FAIL %0.1f ns: en changed on a clock edge", $realtime);
      failures = failures + 1;
    end
  end

  // Derive the outputs after one clock edge from the table
  // Every event lands on the first edge at least its count of cycles after
  // en changes. en is kept 30 ns after an edge, so no edge sits exactly on
  // a count and the answer is never a matter of rounding.
  task automatic expected_outputs(input real edge_time, output logic pd_expected,
                                  output logic rst_expected,
                                  output logic ready_expected);
    logic level;
    real  rise;
    real  seen;
    real  awake;
    level = 1'b0;
    rise = 0.0;
    seen = edge_time - SYNC_CYCLES * PERIOD;
    for (int i = 0; i < changes && i < 64; i++) begin
      if (change_time[i] <= seen) begin
        if (change_level[i] === 1'b1 && level !== 1'b1)
          rise = change_time[i];
        level = change_level[i];
      end
    end
    if (level === 1'b1) begin
      awake = edge_time - rise;
      pd_expected = 1'b0;
      rst_expected = !(awake >= RST_CYCLES * PERIOD);
      ready_expected = awake >= READY_CYCLES * PERIOD;
    end else begin
      pd_expected = 1'b1;
      rst_expected = 1'b1;
      ready_expected = 1'b0;
    end
  endtask

  task automatic fail_output(input string name, input logic actual,
                             input logic expected);
    $display("FAIL %0.1f ns: %s is %b, expected %b", $realtime, name, actual,
             expected);
    failures = failures + 1;
  endtask

  task automatic check_out(input string state, input real target,
                           input real tolerance);
    checks = checks + 1;
    if (!(out >= target - tolerance && out <= target + tolerance)) begin
      $display("FAIL %0.1f ns: out is %.6f V %s, expected %.6f V within %.3g mV",
               $realtime, out, state, target, 1.0e3 * tolerance);
      failures = failures + 1;
    end
  endtask

  // Check every cycle half a period after its rising edge
  logic checking = 1'b0;
  logic pd_expected;
  logic rst_expected;
  logic ready_expected;

  always @(negedge clk) begin
    if (checking) begin
      expected_outputs($realtime - PERIOD / 2.0, pd_expected, rst_expected,
                       ready_expected);
      checks = checks + 3;
      if (pd !== pd_expected)
        fail_output("pd", pd, pd_expected);
      if (rst !== rst_expected)
        fail_output("rst", rst, rst_expected);
      if (ready !== ready_expected)
        fail_output("ready", ready, ready_expected);

      // Check the model in power-down, in reset and once ready
      if (pd_expected === 1'b1)
        check_out("in power-down", VRET, CLAMP_TOLERANCE);
      else if (rst_expected === 1'b1)
        check_out("in reset", VREF + OFFSET, BASELINE_TOLERANCE);
      else if (ready_expected === 1'b1)
        check_out("once ready", VREF + OFFSET, BASELINE_TOLERANCE);
    end
  end

  // Report the outputs as they move
  always @(pd)
    $display("%9.3f us: pd %b", $realtime / 1.0e3, pd);
  always @(rst)
    $display("%9.3f us: rst %b", $realtime / 1.0e3, rst);
  always @(ready)
    $display("%9.3f us: ready %b", $realtime / 1.0e3, ready);

  // Drive en clear of the sampling edge
  task automatic drive_enable(input logic level);
    @(posedge clk);
    #(EN_DELAY);
    en = level;
    $display("%9.3f us: en %b", $realtime / 1.0e3, level);
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk);
  endtask

  // Inject a detector charge, 10 ns edges and a 20 ns top
  task automatic inject_charge(input string state);
    real peak;
    peak = CHARGE / 30.0e-9;
    $display("%9.3f us: charge %.3g pC %s", $realtime / 1.0e3, 1.0e12 * CHARGE,
             state);
    repeat (10) #1 current = current + 0.1 * peak;
    #20;
    repeat (10) #1 current = current - 0.1 * peak;
    current = 0.0;
  endtask

  // Run the sequence
  // rst_n goes from unknown to 0 after time zero, because an initial value
  // at declaration never fires the asynchronous reset in Icarus.
  initial begin
    rst_n = 1'bx;
    #1;
    rst_n = 1'b0;
    checking = 1'b1;
    #1079;
    rst_n = 1'b1;
    $display("%9.3f us: rst_n released", $realtime / 1.0e3);
    wait_cycles(5);
    inject_charge("in power-down");
    wait_cycles(10);

    // Disable in the middle of the wake, between release and ready
    drive_enable(1'b1);
    wait_cycles(300);
    drive_enable(1'b0);
    wait_cycles(20);

    // Wake through to ready and stay active
    drive_enable(1'b1);
    wait_cycles(50);
    inject_charge("in reset");
    wait_cycles(650);

    // Power down
    drive_enable(1'b0);
    wait_cycles(50);

    if (changes > 64) begin
      $display("FAIL: %0d changes of en, the log holds 64", changes);
      failures = failures + 1;
    end
    $display("seq_bench finished at %0.3f us", $realtime / 1.0e3);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
