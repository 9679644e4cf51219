`timescale 1ns / 1ps

module densh_model #(
  parameter real Gain = 2000.0,
  parameter real Csh1 = 1.0e-12,
  parameter real Csh2 = 3.0e-12,
  parameter real Cinput = 20.0e-15,
  parameter real Cbus = 1.05e-12,
  parameter real ChargeX = 0.0,
  parameter real ChargeY = 0.0,
  parameter real Leakage = 0.0,
  parameter real BufferGain = 1.0,
  parameter real BufferOffset = 0.0,
  parameter real StepNs = 10.0
) (
  input  real  vin,
  input  real  vref,
  input  logic az,
  input  logic smp,
  input  logic rst,
  input  logic rd,
  input  logic tm,
  output real  x,
  output real  bus,
  output real  out,
  output real  tbus
);

  // y and z are taken from the amplifier's trip point, x and the bus are absolute;
  // every charge below is a difference of two states, so the trip point drops out
  real charge_x;
  real charge_y;
  real charge_bus;
  real y;
  real z;
  realtime az_opened;
  logic floating;
  logic az_last;
  logic smp_last;
  logic rd_last;

  // charge balance at y and at x with the bus, after equations 5 and 6 in Section IV of
  // "A CMOS Miller Hold Capacitance Sample-and-Hold Circuit to Reduce Charge Sharing Effect
  // and Clock Feedthrough" (Xu and Friedman):
  //   Cinput y + Csh1 (y - x) = qy
  //   Csh1 (x - y) + Csh2 (x - z) + cp x = qx, with z = -Gain y
  // az opens while smp still holds x at vin, and z stays near the trip point until smp opens,
  // since the open-loop amplifier only integrates onto Csh2. Solved for a sample of vin,
  //   x = vin + ((Csh1 + Cinput) (dQx + Cp (vref - vin)) - Gain Csh2 dQy) / D
  //   D = Gain Csh1 Csh2 + (Csh1 + Cinput) (Csh1 + Csh2 + Cp) - Csh1^2
  // Note that the printed equation 8 gives the Cp term the opposite sign and D no -Csh1^2 term.
  function automatic real hold_x(input real qx, input real qy, input real cp);
    real a11, a12, a21, a22;
    a11 = Csh1 + Csh2 + cp;
    a12 = Gain * Csh2 - Csh1;
    a21 = -Csh1;
    a22 = Csh1 + Cinput;
    return (qx * a22 - a12 * qy) / (a11 * a22 - a12 * a21);
  endfunction

  // leakage into y adds charge from the moment az opens
  function automatic real y_charge();
    return charge_y + Leakage * (($realtime - az_opened) * 1.0e-9);
  endfunction

  // switch edges, taken in the order of the charge flow when several coincide
  task automatic take_edges();
    if (az_last && !az) begin
      az_opened = $realtime;
      charge_y = -Csh1 * vin + ChargeY;
    end

    // smp opens: x floats, and ChargeX includes what z drifted open loop since az opened
    if (smp_last && !smp) begin
      y = (y_charge() + Csh1 * vin) / (Csh1 + Cinput);
      z = 0.0;
      charge_x = Csh1 * (vin - y) + Csh2 * (vin - z) + ChargeX;
      floating = 1'b1;
    end
    if (smp || az) floating = 1'b0;

    // rd closes: the bus brings the charge of Cbus at its last level
    if (!rd_last && rd) charge_bus = Cbus * bus;

    az_last = az;
    smp_last = smp;
    rd_last = rd;
  endtask

  task automatic evaluate();
    take_edges();

    if (smp) begin
      x = vin;
    end else if (floating) begin
      if (rd) x = hold_x(charge_x + charge_bus, y_charge(), Cbus);
      else x = hold_x(charge_x, y_charge(), 0.0);
    end

    if (rd) bus = x;
    else if (rst) bus = vref;

    out = BufferGain * bus + BufferOffset;
    if (tm) tbus = out;
  endtask

  always @(vin or vref or az or smp or rst or rd or tm) evaluate();

  initial begin
    charge_x = 0.0;
    charge_y = 0.0;
    charge_bus = 0.0;
    az_opened = 0;
    floating = 1'b0;
    az_last = 1'b0;
    smp_last = 1'b0;
    rd_last = 1'b0;
    x = 0.0;
    bus = 0.0;
    tbus = 0.0;
    forever #(StepNs) evaluate();
  end

endmodule
