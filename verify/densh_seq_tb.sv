`timescale 1ns / 1ps

module densh_seq_tb;

  typedef enum int {Normal, Observe, Test} mode_t;

  localparam realtime HalfClock = 31.25;
  localparam realtime InputDelay = 10.0;
  localparam realtime SampleDelay = 20.0;
  localparam realtime Exact = 0.001;
  localparam real Vref = 0.9;
  localparam real InputSpan = 0.6;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic test = 1'b0;
  logic observe = 1'b0;
  wire  az, smp, rst, rd, tm, ready;

  real vin = 0.3;
  real vref = Vref;
  real x, bus, out, tbus;

  densh_seq dut (.*);

  densh_model model (
    .vin, .vref, .az, .smp, .rst, .rd, .tm,
    .x, .bus, .out, .tbus
  );

  always #(HalfClock) clk = !clk;

  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 30) $display("FAIL at %0.2f ns: %s", $realtime, what);
    end
  endtask

  function automatic int phases_of(input mode_t mode);
    return mode == Test ? 1040 : 32;
  endfunction

  function automatic mode_t requested();
    if (test) return Test;
    if (observe) return Observe;
    return Normal;
  endfunction

  function automatic bit near(input realtime a, input realtime b);
    return a - b < Exact && b - a < Exact;
  endfunction

  // reference sequence, kept in half clocks from the start of the period
  realtime last_rise = 0;
  int    phase = 0;
  mode_t mode = Normal;
  bit    quiet = 1'b1;
  bit    in_reset = 1'b1;
  bit    release_period = 1'b0;
  realtime period_start = 0;
  realtime released = 0;

  // the sequencer leaves reset in normal mode, so a mode held through reset
  // is a change at the end of the first period
  always @(negedge rst_n) begin
    in_reset = 1'b1;
    mode = Normal;
    quiet = 1'b1;
  end

  // the clock in which reset is released is the first clock of a period
  always @(posedge rst_n) begin
    in_reset = 1'b0;
    release_period = 1'b1;
    released = $realtime;
    phase = clk ? 0 : 1;
    period_start = last_rise;
  end

  always @(posedge clk) begin
    last_rise = $realtime;
    if (!in_reset) begin
      if (phase == phases_of(mode) - 1) begin
        release_period = 1'b0;
        quiet = requested() != mode;
        mode = requested();
        phase = 0;
        period_start = $realtime;
      end else begin
        phase++;
      end
    end
  end

  always @(negedge clk) begin
    if (!in_reset) phase++;
  end

  // every output against the reference, once in each half clock
  int compared = 0;

  always @(clk) begin
    bit track, open_az, closed_rd, closed_tm, high_ready;
    #(SampleDelay);
    if (in_reset) begin
      track = 1'b1;
      open_az = 1'b0;
      closed_rd = 1'b0;
      closed_tm = 1'b0;
      high_ready = 1'b0;
    end else begin
      // track carries on from reset through the rest of the clock in which it is released
      track = (phase >= 1 || release_period) && phase <= 14;
      open_az = !((phase >= 1 || release_period) && phase <= 13);
      closed_rd = phase >= 16;
      closed_tm = mode != Normal && phase >= 24;
      high_ready = !quiet && phase >= phases_of(mode) - 2;
    end
    compared++;
    check(az === !open_az, $sformatf("az %b in phase %0d of %s", az, phase, mode.name()));
    check(smp === track, $sformatf("smp %b in phase %0d of %s", smp, phase, mode.name()));
    check(rst === track, $sformatf("rst %b in phase %0d of %s", rst, phase, mode.name()));
    check(rd === closed_rd, $sformatf("rd %b in phase %0d of %s", rd, phase, mode.name()));
    check(tm === closed_tm, $sformatf("tm %b in phase %0d of %s", tm, phase, mode.name()));
    check(ready === high_ready, $sformatf("ready %b in phase %0d of %s", ready, phase, mode.name()));

    // never two paths onto the hold node or the bus at once
    check(!(rd && (smp || rst || az)), "rd closed together with smp, rst or az");
    check(!(tm && !rd), "tm closed while rd is open");
    check(!(az && !smp), "az closed while smp is open");
  end

  // edge times, for the order, the gaps and the timing table
  realtime az_fell = -1e9, smp_fell = -1e9, rst_fell = -1e9;
  realtime rd_rose = -1e9, rd_fell = -1e9;
  mode_t   hold_mode = Normal;
  int      tm_windows = 0;
  int      ready_pulses = 0;
  int      holds = 0;
  int      periods = 0;

  function automatic realtime since_start();
    return $realtime - period_start;
  endfunction

  always @(posedge az) if (rst_n) begin
    check(!rd && $realtime - rd_fell >= HalfClock - Exact, "az closes less than a half clock after rd opens");
  end

  always @(negedge az) if (rst_n) begin
    az_fell = $realtime;
    check(smp && rst, "az opens after smp or rst");
    check(near(since_start(), 437.5), $sformatf("az opens %0.2f ns into the period", since_start()));
  end

  always @(posedge smp) if (rst_n) begin
    check(!rd && $realtime - rd_fell >= HalfClock - Exact, "smp closes less than a half clock after rd opens");
    check(near(since_start(), 31.25), $sformatf("smp closes %0.2f ns into the period", since_start()));
  end

  always @(posedge rst) if (rst_n) begin
    check(!rd && $realtime - rd_fell >= HalfClock - Exact, "rst closes less than a half clock after rd opens");
  end

  always @(negedge smp) if (rst_n) begin
    smp_fell = $realtime;
    check(!az && $realtime - az_fell >= HalfClock - Exact, "smp opens less than a half clock after az");
    check(near(since_start(), 468.75), $sformatf("smp opens %0.2f ns into the period", since_start()));
  end

  always @(negedge rst) if (rst_n) begin
    rst_fell = $realtime;
    check(!az && $realtime - az_fell >= HalfClock - Exact, "rst opens less than a half clock after az");
  end

  always @(posedge rd) begin
    rd_rose = $realtime;
    hold_mode = mode;
    check(!smp && !rst && !az, "rd closes while a track switch is closed");
    check($realtime - smp_fell >= HalfClock - Exact && $realtime - rst_fell >= HalfClock - Exact,
          "rd closes less than a half clock after smp or rst opens");
    check(near(since_start(), 500.0), $sformatf("rd closes %0.2f ns into the period", since_start()));
  end

  // a period starts where rd opens, except the one in which reset is released
  realtime last_start = -1e9;
  int starts_since_release = 0;
  int starts_since_change = 0;
  mode_t registered = Normal;

  always @(negedge rd) if (rst_n) begin
    realtime hold, length;
    hold = $realtime - rd_rose;
    length = $realtime - last_start;
    holds++;
    check(near(hold, hold_mode == Test ? 32000.0 : 500.0),
          $sformatf("hold of %0.2f ns in a %s period", hold, hold_mode.name()));
    if (last_start > released) begin
      periods++;
      check(near(length, hold_mode == Test ? 32500.0 : 1000.0),
            $sformatf("period of %0.2f ns in %s mode", length, hold_mode.name()));
    end
    rd_fell = $realtime;
    last_start = $realtime;
    starts_since_release++;
    starts_since_change = requested() == registered ? starts_since_change + 1 : 0;
    registered = requested();
    #(Exact) check(!tm && !ready, "tm or ready still high after rd opens");
  end

  always @(posedge tm) begin
    tm_windows++;
    check(rd && near($realtime - rd_rose, 250.0), "tm closes other than 250 ns into the hold");
    check(mode != Normal, "tm closes in normal mode");
  end

  always @(negedge tm) if (rst_n) begin
    #(Exact) check(!rd, "tm opens before rd");
  end

  // ready only in the last clock of a hold, and never in the first period after
  // a mode change or a reset release
  always @(posedge rst_n) begin
    starts_since_release = 0;
    registered = Normal;
  end

  always @(posedge ready) begin
    ready_pulses++;
    check(rd, "ready rises outside the hold");
    check(near(since_start(), mode == Test ? 32437.5 : 937.5),
          $sformatf("ready rises %0.2f ns into a %s period", since_start(), mode.name()));
    check(starts_since_release >= 1, "ready in the first period after reset release");
    check(starts_since_change >= 1, "ready in the first period after a mode change");
  end

  // held value at ready against the input, and the test bus in observe and test modes
  real tolerance;
  real held_input;
  real tbus_at_start;
  int  held_checked = 0;
  int  tbus_checked = 0;

  initial begin
    real determinant, sharing, injection, droop;
    determinant = model.Gain * model.Csh1 * model.Csh2;
    sharing = (model.Csh1 + model.Cinput) * model.Cbus * InputSpan;
    injection = (model.Csh1 + model.Cinput) * abs(model.ChargeX)
              + (model.Gain * model.Csh2 + model.Csh1) * abs(model.ChargeY);
    droop = (model.Gain * model.Csh2 + model.Csh1) * abs(model.Leakage) * 32.5e-6;
    tolerance = 1.25 * (abs(model.BufferGain) * (sharing + injection + droop) / determinant
              + abs(model.BufferGain - 1.0) * 1.5 + abs(model.BufferOffset));
    $display("held_tolerance_mv = %0.4f", tolerance * 1e3);
  end

  function automatic real abs(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  always @(negedge az) held_input = vin;

  always @(negedge rd) #(InputDelay / 2) tbus_at_start = tbus;

  always @(posedge ready) begin
    #(1.0);
    repeat (2) begin
      held_checked++;
      check(abs(out - held_input) <= tolerance,
            $sformatf("out %0.6f V for %0.6f V in", out, held_input));
      if (mode != Normal) begin
        tbus_checked++;
        check(abs(tbus - held_input) <= tolerance && abs(tbus - out) <= 1e-9,
              $sformatf("tbus %0.6f V for %0.6f V out in %s mode", tbus, out, mode.name()));
      end else begin
        check(tbus == tbus_at_start, "tbus moves in normal mode");
      end
      #(60.0);
      if (!ready) break;
    end
  end

  // a new input at the start of each track
  real inputs[5] = '{0.3, 1.5, 0.9, 1.2, 0.45};
  int  next_input = 0;

  always @(negedge rd) begin
    #(InputDelay);
    vin = inputs[next_input];
    next_input = (next_input + 1) % 5;
  end

  // stimulus: inputs change InputDelay after an edge, never on one
  task automatic set_mode(input mode_t wanted);
    test = wanted == Test;
    observe = wanted == Observe;
  endtask

  task automatic next_phase();
    @(clk);
    #(InputDelay);
  endtask

  // to phase k of a period registered in the wanted mode, with ready if asked
  task automatic to_phase(input mode_t wanted, input int k, input bit with_ready);
    set_mode(wanted);
    do next_phase();
    while (in_reset || mode != wanted || (with_ready && quiet) || phase != k);
  endtask

  int mode_changes = 0;
  int resets = 0;

  // a sequence that never reaches the phase it waits for ends the run as a failure
  initial begin
    #(150.0e6);
    $display("bench timed out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

  initial begin
    #(InputDelay) rst_n = 1'b0;
    #(3 * HalfClock) rst_n = 1'b1;

    // steady periods in every mode
    repeat (3) to_phase(Normal, 0, 1'b1);
    repeat (3) to_phase(Observe, 0, 1'b1);
    repeat (3) to_phase(Test, 0, 1'b1);

    // a change of mode in every half clock of the period, between every two modes
    for (int from = Normal; from <= Test; from++) begin
      for (int to = Normal; to <= Test; to++) begin
        if (from == to) continue;
        for (int k = 0; k < phases_of(mode_t'(from)); k++) begin
          to_phase(mode_t'(from), k, k >= phases_of(mode_t'(from)) - 2);
          set_mode(mode_t'(to));
          mode_changes++;
          to_phase(mode_t'(to), 0, 1'b1);
          to_phase(mode_t'(to), 0, 1'b1);
        end
      end
    end

    // reset asserted in every half clock of the period, and released in either half of the clock
    for (int which = Normal; which <= Test; which++) begin
      for (int k = 0; k < phases_of(mode_t'(which)); k++) begin
        to_phase(mode_t'(which), k, k >= phases_of(mode_t'(which)) - 2);
        rst_n = 1'b0;
        resets++;
        #(1.0);
        check(smp && rst && az && !rd && !tm && !ready, "outputs not in track during reset");
        repeat (1 + k % 3) next_phase();
        rst_n = 1'b1;
      end
    end
    to_phase(Normal, 0, 1'b1);
    to_phase(Normal, 0, 1'b1);

    // the run must have exercised what it claims
    check(mode_changes == 32 + 32 + 32 + 32 + 1040 + 1040, "mode changes missing");
    check(resets == 32 + 32 + 1040, "resets missing");
    check(tm_windows > 1000 && ready_pulses > 1000 && holds > 1000 && periods > 1000,
          "too few windows, pulses, holds or periods");
    check(held_checked > 1000 && tbus_checked > 1000, "too few held values checked");
    $display("compared = %0d", compared);
    $display("mode_changes = %0d", mode_changes);
    $display("reset_cases = %0d", resets);
    $display("ready_pulses = %0d", ready_pulses);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
