// mitwell real-number model

`timescale 1ns/1ps

module mitwell_model #(
  parameter real RF_FIXED = 6.2e6,   // feedback resistor at code 0 (ohm)
  parameter real RF_STEP  = 0.387e6, // feedback resistor added per code step (ohm)
  parameter int  TAU_CODE = 10,      // time-constant code, 0 to 31
  parameter real CF      = 0.5e-12,  // feedback capacitor (F)
  parameter real GM      = 1.6e-3,   // core transconductance (S)
  parameter real GO      = 0.5e-6,   // core output conductance (S)
  parameter real C_IN    = 0.6e-12,  // amplifier input capacitance (F)
  parameter real C_LOAD  = 5.6e-12,  // load on vo without the feedback network (F)
  parameter real C_DET   = 5.0e-12,  // detector capacitance (F)
  parameter real A_BUF   = 0.98,     // follower gain from vo to out
  parameter real OFFSET  = 0.8,      // out minus vo at rest (V)
  parameter real STEP_NS = 1.0       // integration step
) (
  input  real  vdd,
  input  real  vddd,
  input  real  vss,
  input  real  in,      // detector current into in (A), positive charge
  input  real  vref,
  input  real  vret,
  output real  out,
  input  logic pd,
  input  logic rst
);

  // Node equations about the rest point
  // x_in and x_vo are the excursions of in and vo from vref:
  //   (C_DET + C_IN) x_in' = in - CF (x_in - x_vo)' - (x_in - x_vo) / RF
  //   C_LOAD x_vo'         = -GM x_in - GO x_vo - CF (x_vo - x_in)' - (x_vo - x_in) / RF
  // written as M x' = -K x + b in and stepped by the trapezoidal rule.
  localparam real H = STEP_NS * 1.0e-9;
  localparam real RF = RF_FIXED + TAU_CODE * RF_STEP;

  localparam real M11 = C_DET + C_IN + CF;
  localparam real M12 = -CF;
  localparam real M21 = -CF;
  localparam real M22 = C_LOAD + CF;

  localparam real K11 = 1.0 / RF;
  localparam real K12 = -1.0 / RF;
  localparam real K21 = GM - 1.0 / RF;
  localparam real K22 = GO + 1.0 / RF;

  // Trapezoidal step: (M + H/2 K) x[n+1] = (M - H/2 K) x[n] + H/2 (in[n] + in[n+1]) b
  localparam real A11 = M11 + 0.5 * H * K11;
  localparam real A12 = M12 + 0.5 * H * K12;
  localparam real A21 = M21 + 0.5 * H * K21;
  localparam real A22 = M22 + 0.5 * H * K22;
  localparam real B11 = M11 - 0.5 * H * K11;
  localparam real B12 = M12 - 0.5 * H * K12;
  localparam real B21 = M21 - 0.5 * H * K21;
  localparam real B22 = M22 - 0.5 * H * K22;
  localparam real DET = A11 * A22 - A12 * A21;

  real x_in  = 0.0;
  real x_vo  = 0.0;
  real in_previous = 0.0;

  // Step the amplifier
  // In reset the gate shorts in to vo and empties Cf; in power-down the
  // clamps hold vo and in at the reference as well.
  always #(STEP_NS) begin
    real r1, r2;
    if (pd !== 1'b0 || rst !== 1'b0) begin
      x_in = 0.0;
      x_vo = 0.0;
    end else begin
      r1 = B11 * x_in + B12 * x_vo + 0.5 * H * (in_previous + in);
      r2 = B21 * x_in + B22 * x_vo;
      x_in = (A22 * r1 - A12 * r2) / DET;
      x_vo = (A11 * r2 - A21 * r1) / DET;
    end
    in_previous = in;
  end

  // Drive the output
  // The follower rides on vo; in power-down the divider ties out to vret.
  real vo;
  assign vo = vref + x_vo;

  always @* begin
    if (pd !== 1'b0)
      out = vret;
    else
      out = vref + OFFSET + A_BUF * x_vo;

    if (out > vdd)
      out = vdd;
    if (out < vss)
      out = vss;
  end

endmodule
