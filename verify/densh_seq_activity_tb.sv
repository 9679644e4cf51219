`timescale 1ns / 1ps

module densh_seq_activity_tb;

  localparam realtime HalfClock = 31.25;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  logic observe = 1'b0;
  wire  az, smp, rst, rd, tm, ready;

  densh_seq dut (.*);

  always #(HalfClock) clk = !clk;

  // reset, one period to settle, then the dump over whole periods of normal mode
  initial begin
    #(3 * HalfClock) rst_n = 1'b1;
    #(2000.0 - 3 * HalfClock);
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    #(20000.0);
    $finish;
  end

endmodule
