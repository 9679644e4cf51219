`timescale 1ns / 1ps

module densh_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic test,
  input  logic observe,
  output logic az,
  output logic smp,
  output logic rst,
  output logic rd,
  output logic tm,
  output logic ready
);

  // clocks of 62.5 ns from the start of a period
  localparam int unsigned NormalClocks = 16;
  localparam int unsigned TestClocks = 520;
  localparam int unsigned SampleClock = 7;
  localparam int unsigned HoldClock = 8;
  localparam int unsigned WindowClock = 12;

  logic [9:0] count;
  logic [9:0] count_next;
  logic       test_mode;
  logic       observe_mode;
  logic       first_period;
  logic       last;
  logic       test_next;
  logic       observe_next;
  logic       first_next;
  logic       track_rise;
  logic       track_fall;

  // period bookkeeping
  assign last = count == 10'(test_mode ? TestClocks - 1 : NormalClocks - 1);
  assign count_next = last ? '0 : count + 10'd1;

  // modes are taken only at the start of a period
  assign test_next = last ? test : test_mode;
  assign observe_next = last ? observe : observe_mode;
  assign first_next = last ? (test != test_mode) || (observe != observe_mode) : first_period;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      test_mode <= 1'b0;
      observe_mode <= 1'b0;
      first_period <= 1'b1;
      track_rise <= 1'b1;
      rd <= 1'b0;
      tm <= 1'b0;
      ready <= 1'b0;
    end else begin
      count <= count_next;
      test_mode <= test_next;
      observe_mode <= observe_next;
      first_period <= first_next;
      track_rise <= count_next < 10'(SampleClock);
      rd <= count_next >= 10'(HoldClock);
      tm <= (test_next || observe_next) && count_next >= 10'(WindowClock);
      ready <= !first_next && count_next == 10'(test_next ? TestClocks - 1 : NormalClocks - 1);
    end
  end

  // smp and rst close and open half a clock after the rising-edge events,
  // so az always opens first and rd closes only after both
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) track_fall <= 1'b1;
    else track_fall <= count < 10'(SampleClock);
  end

  assign smp = track_fall;
  assign rst = track_fall;
  assign az = track_rise && track_fall;

endmodule
