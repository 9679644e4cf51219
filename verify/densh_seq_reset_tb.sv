`timescale 1ns / 1ps

module densh_seq_reset_tb;

  localparam realtime HalfClock = 31.25;
  localparam realtime InputDelay = 10.0;

  // power-up: every input unknown
  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic test = 1'bx;
  logic observe = 1'bx;
  wire  az, smp, rst, rd, tm, ready;

  densh_seq dut (.*);

  initial begin
    #(20.0) clk = 1'b0;
    forever #(HalfClock) clk = !clk;
  end

  // mode requests are taken only at the start of a period, so they stay unknown
  // except from the start of the last clock to the middle of the first
  logic want_test = 1'b0;
  logic want_observe = 1'b0;

  always @(clk) begin
    #(InputDelay);
    if (dut.last || (dut.count == 0 && clk)) begin
      test = want_test;
      observe = want_observe;
    end else begin
      test = 1'bx;
      observe = 1'bx;
    end
  end

  // outputs are watched from the first assertion of reset on, at every change and every nanosecond
  bit watching = 1'b0;
  int unknowns = 0;
  int samples = 0;

  // $isunknown of a concatenation returns 1 in Icarus 13 even when every bit is known,
  // so the reduction xor carries any x or z instead
  task automatic look(input string when);
    samples++;
    if ((^{az, smp, rst, rd, tm, ready}) === 1'bx) begin
      unknowns++;
      if (unknowns <= 20)
        $display("unknown output at %0.3f ns (%s): az %b smp %b rst %b rd %b tm %b ready %b",
                 $realtime, when, az, smp, rst, rd, tm, ready);
    end
  endtask

  always @(az or smp or rst or rd or tm or ready) if (watching) #0 look("change");

  always #(1.0) if (watching) look("sample");

  // to half clock k of a period in the requested mode
  task automatic to_phase(input int k);
    wait (dut.test_mode === want_test && (want_test || dut.observe_mode === want_observe));
    do @(negedge rd); while (!rst_n);
    repeat (k) @(clk);
    #(InputDelay);
  endtask

  int resets = 0;

  task automatic pulse_reset(input int half_clocks);
    rst_n = 1'b0;
    resets++;
    repeat (half_clocks) @(clk);
    #(InputDelay) rst_n = 1'b1;
  endtask

  task automatic run_periods(input int periods);
    repeat (periods) begin
      do @(negedge rd); while (!rst_n);
    end
  endtask

  // a sequence that never reaches the phase it waits for ends the run as a failure
  initial begin
    #(10.0e6);
    $display("reset test timed out");
    $display("reset_unknowns = %0d", unknowns + 1);
    $finish;
  end

  initial begin
    // reset while the clock and the mode requests are still unknown
    #(5.0) rst_n = 1'b0;
    #(0.001) watching = 1'b1;
    #(200.0) rst_n = 1'b1;
    resets++;

    // every mode after reset
    run_periods(3);
    want_observe = 1'b1;
    run_periods(3);
    want_test = 1'b1;
    run_periods(3);
    want_test = 1'b0;
    want_observe = 1'b0;
    run_periods(3);

    // reset in every half clock of a normal and an observe period, and around the ends of a test period
    for (int k = 0; k < 32; k++) begin
      to_phase(k);
      pulse_reset(1 + k % 3);
    end
    want_observe = 1'b1;
    for (int k = 0; k < 32; k++) begin
      to_phase(k);
      pulse_reset(1 + k % 3);
    end
    want_test = 1'b1;
    for (int k = 0; k < 1040; k += (k < 32 || k >= 1032) ? 1 : 250) begin
      to_phase(k);
      pulse_reset(1 + k % 3);
    end
    want_test = 1'b0;
    want_observe = 1'b0;
    run_periods(3);

    // a run that stopped short would hide unknowns
    if (resets != 1 + 32 + 32 + 44 || samples < 1000000) begin
      $display("reset test incomplete: %0d resets, %0d samples", resets, samples);
      unknowns++;
    end
    $display("reset_pulses = %0d", resets);
    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
