// mitwell model pulse response

`timescale 1ns/1ps

module model_pulse #(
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
  parameter real VDDD    = 1.2,
  parameter real CHARGE  = 0.1e-12,
  parameter real STOP_US = 60.0
);

  real  current = 0.0;
  real  out;
  logic pd = 1'b0;
  logic rst = 1'b0;

  mitwell_model #(
    .RF_FIXED(RF_FIXED), .RF_STEP(RF_STEP), .TAU_CODE(TAU_CODE), .CF(CF), .GM(GM),
    .GO(GO), .C_IN(C_IN), .C_LOAD(C_LOAD),
    .C_DET(C_DET), .A_BUF(A_BUF), .OFFSET(OFFSET)
  ) dut (
    .vdd(VDD), .vddd(VDDD), .vss(0.0), .in(current), .vref(1.8), .vret(1.8),
    .out(out), .pd(pd), .rst(rst)
  );

  // Detector current, 10 ns edges and 20 ns top from 2 us
  real peak_current;
  initial begin
    peak_current = CHARGE / 30.0e-9;
    #2000;
    repeat (10) begin
      #1 current = current + 0.1 * peak_current;
    end
    #20;
    repeat (10) begin
      #1 current = current - 0.1 * peak_current;
    end
    current = 0.0;
  end

  // Write the record as ngspice's wrdata does
  integer file;
  initial begin
    file = $fopen("model_pulse.dat", "w");
    if (file == 0) begin
      $display("model_pulse: cannot open model_pulse.dat");
      $finish;
    end
    $fdisplay(file, " time out vo input");
    forever begin
      #2;
      $fdisplay(file, " %.10e %.10e %.10e %.10e", $realtime * 1.0e-9, out,
                dut.vo, 1.8 + dut.x_in);
      if ($realtime >= STOP_US * 1.0e3) begin
        $fclose(file);
        $finish;
      end
    end
  end

endmodule
