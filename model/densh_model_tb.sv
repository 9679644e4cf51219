`timescale 1ns / 1ps

module densh_model_tb #(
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
  parameter real Vref = 0.9,
  parameter real First = 0.3,
  parameter real Last = 1.5,
  parameter integer Inputs = 7
);

  real vin;
  real vref;
  logic az, smp, rst, rd, tm;
  real x, bus, out, tbus;
  real sampled;

  densh_model #(
    .Gain(Gain), .Csh1(Csh1), .Csh2(Csh2), .Cinput(Cinput), .Cbus(Cbus),
    .ChargeX(ChargeX), .ChargeY(ChargeY), .Leakage(Leakage),
    .BufferGain(BufferGain), .BufferOffset(BufferOffset)
  ) dut (
    .vin(vin), .vref(vref), .az(az), .smp(smp), .rst(rst), .rd(rd), .tm(tm),
    .x(x), .bus(bus), .out(out), .tbus(tbus)
  );

  function automatic real input_level(input integer index);
    if (Inputs < 2) return First;
    return First + (Last - First) * index / (Inputs - 1);
  endfunction

  // one period of the normal mode, as the sequencer makes it
  task automatic period(input real level);
    rd = 1'b0;
    tm = 1'b0;
    #1 vin = level;
    #30.25;
    rst = 1'b1;
    smp = 1'b1;
    az = 1'b1;
    #398.75 sampled = vin;
    #7.5 az = 1'b0;
    #31.25;
    smp = 1'b0;
    rst = 1'b0;
    #31.25 rd = 1'b1;
    #490;
    $display("sample %0.12f %0.12f %0.12f", sampled, bus, out);
    #10;
  endtask

  initial begin
    vref = Vref;
    vin = First;
    {az, smp, rst, rd, tm} = 5'b0;
    sampled = 0.0;

    // warm-up period at the first input
    period(First);
    $display("warm-up done");
    for (int index = 0; index < Inputs; index++) period(input_level(index));
    $display("done");
    $finish;
  end

endmodule
