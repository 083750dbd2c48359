`timescale 1ns / 1ps

module tamset_test_tb;

  localparam real Period = 200.0;
  localparam real Half = 100.0;
  localparam real Settle = 0.001;
  localparam real Tolerance = 0.002;
  localparam real Gain = 4.0;
  localparam real OffsetOut = 0.0123;
  localparam int SamplePeriods = 4;
  localparam int MaxMessages = 30;

  localparam int SourceNone = 0;
  localparam int SourcePins = 1;
  localparam int SourceVcm = 2;
  localparam int SourceBus = 3;
  localparam int SourceClash = 4;

  logic       clk;
  logic       rst_n;
  logic       test_en;
  logic [1:0] test_sel;
  wire        clk_gated;
  wire        sel_norm;
  wire        sel_short;
  wire        sel_force;
  wire        sense;

  tamset_test dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .test_en   (test_en),
    .test_sel  (test_sel),
    .clk_gated (clk_gated),
    .sel_norm  (sel_norm),
    .sel_short (sel_short),
    .sel_force (sel_force),
    .sense     (sense)
  );

  int failures = 0;
  int checks = 0;
  int tests = 0;
  integer seed = 1234;

  function automatic void fail(input string message);
    failures++;
    if (failures <= MaxMessages) $display("fail at %0.3f ns: %s", $realtime, message);
  endfunction

  // Icarus 13 returns 1 from $isunknown of a concatenation of nets, so reduce instead
  function automatic logic known(input logic [4:0] value);
    return (^value) !== 1'bx;
  endfunction

  function automatic void expect_true(input logic condition, input string message);
    checks++;
    if (condition !== 1'b1) fail(message);
  endfunction

  // clock, with each edge time recorded before the edge itself
  real clk_rise_time = 0.0;
  real clk_fall_time = 0.0;

  initial begin
    forever begin
      clk_rise_time = $realtime;
      clk = 1'b1;
      #(Half);
      clk_fall_time = $realtime;
      clk = 1'b0;
      #(Half);
    end
  end

  logic checking = 1'b0;
  real reset_fall_time = -1.0;

  // tester side of the bus and the input pins
  logic tester_forcing = 1'b0;
  real force_level = 0.0;
  real pin_level = 0.0;

  always @(negedge clk) begin
    #(Half / 2);
    pin_level = ($random(seed) % 350) / 1000.0;
  end

  // procedure model: falling edges of clk counted from the capture of test_en (F0),
  // the selection at F1, the hold at F5, the force selection opening at F6 (force mode)
  // and the sense gates at F6 (offset mode) or F7 (force mode)
  logic captured = 1'b0;
  int step = -1;
  logic [1:0] mode = 2'b00;
  logic expect_held = 1'b0;
  logic test_seen = 1'b0;

  // the tester stops forcing half a phase after F6, or after the logic leaves the test
  always @(negedge clk) begin
    #(Half / 2);
    if (step >= 6 || (step == -1 && test_seen)) tester_forcing = 1'b0;
  end

  always @(negedge clk) begin
    logic seen;
    seen = captured;
    captured = test_en;
    if (rst_n !== 1'b1) begin
      captured = 1'b0;
      step = -1;
    end else if (!seen) begin
      step = captured ? 0 : -1;
    end else if (step == 0) begin
      if (!test_sel[1]) begin
        step = 1;
        mode = test_sel;
      end
    end else begin
      step++;
    end
    expect_held = step >= 5;
    if (step >= 0) test_seen = 1'b1;

    #(Settle);
    if (checking && rst_n === 1'b1) check_procedure();
  end

  always @(negedge rst_n) begin
    captured = 1'b0;
    step = -1;
    expect_held = 1'b0;
  end

  function automatic int sense_step(input logic [1:0] select);
    return (select == 2'b01) ? 7 : 6;
  endfunction

  function automatic void check_procedure();
    logic in_test;
    logic forcing;
    in_test = step >= 1;
    forcing = in_test && mode == 2'b01 && step < 6;
    expect_true(sel_norm === !in_test, $sformatf("sel_norm = %b at step %0d", sel_norm, step));
    if (in_test) begin
      expect_true(sel_short === !forcing,
                  $sformatf("sel_short = %b at step %0d, mode %b", sel_short, step, mode));
      expect_true(sel_force === forcing,
                  $sformatf("sel_force = %b at step %0d, mode %b", sel_force, step, mode));
    end else begin
      expect_true(sel_short === 1'b0 && sel_force === 1'b0,
                  $sformatf("test input selected at step %0d", step));
    end
    expect_true(sense === (in_test && step >= sense_step(mode)),
                $sformatf("sense = %b at step %0d, mode %b", sense, step, mode));
  endfunction

  // held phase: at every rising edge of clk the gated clock follows unless the procedure holds it
  always @(posedge clk) begin
    #(Settle);
    if (checking && rst_n === 1'b1)
      expect_true(clk_gated === !expect_held,
                  $sformatf("clk_gated = %b at a rising edge with the hold expected %b",
                            clk_gated, expect_held));
  end

  // gated clock edges and pulse widths, seen in every delta so that a zero-width pulse counts
  real gated_rise_time = 0.0;
  real gated_fall_time = 0.0;
  logic pulse_by_reset = 1'b0;
  int missed_rises = 0;

  always @(posedge clk_gated) begin
    // an asynchronous reset lets clk through at once, so a reset asserted while clk is high
    // and the hold is set starts a short phase 1 by design
    pulse_by_reset = !checking || (rst_n === 1'b0 && $realtime == reset_fall_time);
    if (!pulse_by_reset) begin
      expect_true(clk === 1'b1 && $realtime == clk_rise_time,
                  "clk_gated rises away from a rising edge of clk");
      expect_true($realtime - gated_fall_time >= Half - Tolerance,
                  $sformatf("clk_gated low for %0.3f ns only", $realtime - gated_fall_time));
    end
    gated_rise_time = $realtime;
  end

  always @(negedge clk_gated) begin
    if (checking && !pulse_by_reset) begin
      expect_true(clk === 1'b0 && $realtime == clk_fall_time,
                  "clk_gated falls away from a falling edge of clk");
      expect_true($realtime - gated_rise_time >= Half - Tolerance,
                  $sformatf("clk_gated high for %0.3f ns only", $realtime - gated_rise_time));
    end
    gated_fall_time = $realtime;
  end

  always @(posedge clk) begin
    #(Settle);
    if (clk_gated === 1'b0) missed_rises++;
    else missed_rises = 0;
  end

  // stage model: phase 1 samples the selected input while clk_gated is high, phase 2 holds
  // Gain times the sample plus the output offset for as long as clk_gated stays low
  function automatic int source();
    int count;
    count = (sel_norm === 1'b1) + (sel_short === 1'b1) + (sel_force === 1'b1);
    if (count > 1) return SourceClash;
    if (sel_norm === 1'b1) return SourcePins;
    if (sel_short === 1'b1) return SourceVcm;
    if (sel_force === 1'b1) return tester_forcing ? SourceBus : SourceNone;
    return SourceNone;
  endfunction

  function automatic real input_level(input int from);
    if (from == SourcePins) return pin_level;
    if (from == SourceBus) return force_level;
    return 0.0;
  endfunction

  int phase_source = SourceNone;
  logic phase_clean = 1'b0;
  logic phase_normal = 1'b0;
  real phase_start = 0.0;
  int sample_source = SourceNone;
  logic sample_valid = 1'b0;
  real sample = 0.0;
  int source_phases = 0;
  int held_phases = 0;
  int held_source = SourceNone;
  real output_level = 0.0;
  logic output_valid = 1'b0;

  always @(posedge clk_gated) begin
    #(Settle);
    phase_source = source();
    phase_clean = !pulse_by_reset;
    phase_normal = step < 1;
    phase_start = $realtime - Settle;
    output_valid = 1'b0;
  end

  always @(sel_norm or sel_short or sel_force or tester_forcing) begin
    #(Settle);
    if (clk_gated === 1'b1 && source() != phase_source) phase_clean = 1'b0;
  end

  always @(negedge clk_gated) begin
    logic whole;
    whole = $realtime - phase_start >= Half - Tolerance;
    sample = input_level(phase_source);
    sample_valid = phase_clean && whole && phase_source != SourceNone && phase_source != SourceClash;
    if (sample_valid && phase_source == sample_source) source_phases++;
    else source_phases = sample_valid ? 1 : 0;
    sample_source = sample_valid ? phase_source : SourceNone;
    output_level = Gain * sample + OffsetOut;
    output_valid = sample_valid;

    // normal operation samples the pins for a whole phase 1 every period
    if (checking && phase_normal && phase_clean && rst_n === 1'b1) begin
      expect_true(phase_source == SourcePins && whole,
                  $sformatf("normal operation sampled source %0d for %0.3f ns",
                            phase_source, $realtime - phase_start));
    end
  end

  // the hold begins at a rising edge of clk that clk_gated does not follow
  always @(posedge clk) begin
    #(2 * Settle);
    if (missed_rises == 1) begin
      held_phases = source_phases;
      held_source = sample_source;
    end
  end

  // settled state, 1 ps after any change
  logic previous_sense = 1'b0;
  logic previous_force = 1'b0;
  logic previous_gated = 1'b0;
  real force_open_time = -1.0e9;
  logic after_hold = 1'b0;

  always @(clk or clk_gated or sel_norm or sel_short or sel_force or sense or rst_n
           or test_en or test_sel or tester_forcing) begin
    #(Settle);
    if (checking) check_settled();
  end

  function automatic void check_settled();
    int selected;
    selected = (sel_norm === 1'b1) + (sel_short === 1'b1) + (sel_force === 1'b1);

    expect_true(known({clk_gated, sel_norm, sel_short, sel_force, sense}),
                $sformatf("unknown output (%b%b%b%b%b)", clk_gated, sel_norm, sel_short,
                          sel_force, sense));
    expect_true(selected == 1,
                $sformatf("%0d of sel_norm, sel_short, sel_force closed (%b%b%b)",
                          selected, sel_norm, sel_short, sel_force));
    expect_true(clk_gated === clk || clk_gated === 1'b0,
                "clk_gated high while clk is low");
    expect_true(!(sense === 1'b1 && tester_forcing),
                "sense closed while the tester forces the bus");

    if (rst_n === 1'b0) begin
      expect_true(sel_norm === 1'b1 && sel_short === 1'b0 && sel_force === 1'b0,
                  "input pins not selected in reset");
      expect_true(clk_gated === clk, "clk_gated differs from clk in reset");
      expect_true(sense === 1'b0, "test bus closed in reset");
    end

    if (sense === 1'b1 && previous_sense !== 1'b1) begin
      expect_true(clk_gated === 1'b0 && missed_rises >= 1,
                  "sense closes before phase 2 is held");
      expect_true(sel_force === 1'b0 && $realtime - Settle - force_open_time >= Period - Tolerance,
                  $sformatf("sense closes %0.3f ns after the force selection opens",
                            $realtime - Settle - force_open_time));
    end
    if (sense === 1'b1) expect_true(clk_gated === 1'b0, "phase 1 runs with sense closed");

    if (sense === 1'b0 && previous_sense === 1'b1 && rst_n === 1'b1)
      expect_true(clk === 1'b0, "sense opens while clk is high");

    // the first phase 1 after a hold starts with the bus open and the pins selected
    if (clk_gated === 1'b1 && previous_gated === 1'b0 && after_hold && rst_n === 1'b1) begin
      expect_true(sense === 1'b0 && sel_norm === 1'b1,
                  "phase 1 after the test starts with the bus closed or the pins open");
    end
    if (missed_rises >= 1) after_hold = 1'b1;
    if (clk_gated === 1'b1) after_hold = 1'b0;

    if (sel_force === 1'b0 && previous_force === 1'b1) force_open_time = $realtime - Settle;
    if (sel_force === 1'b1) force_open_time = 1.0e9;

    previous_sense = sense;
    previous_force = sel_force;
    previous_gated = clk_gated;
  endfunction

  // tester: read the bus as the datasheet's procedure does
  task automatic read_bus();
    real expected;
    expected = Gain * ((mode == 2'b01) ? force_level : 0.0) + OffsetOut;
    expect_true(sense === 1'b1, "bus not closed at the reading");
    expect_true(output_valid, "held output not valid at the reading");
    expect_true(held_phases == SamplePeriods,
                $sformatf("%0d whole sampling phases on the test input before the hold",
                          held_phases));
    expect_true(held_source == ((mode == 2'b01) ? SourceBus : SourceVcm),
                $sformatf("held sample taken from source %0d", held_source));
    expect_true(output_level > expected - 1.0e-9 && output_level < expected + 1.0e-9,
                $sformatf("bus reads %0.6f V against %0.6f V", output_level, expected));
  endtask

  task automatic wait_step(input int target);
    while (step != target) @(negedge clk);
    #(Settle);
  endtask

  task automatic at_phase(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic prepare(input logic [1:0] select);
    tests++;
    at_phase(Half / 2);
    test_sel = select;
    force_level = ($random(seed) % 300) / 1000.0;
    test_seen = 1'b0;
    tester_forcing = select == 2'b01;
  endtask

  task automatic finish_test();
    wait_step(-1);
    repeat (3) @(negedge clk);
    tester_forcing = 1'b0;
  endtask

  // one test: raise test_en at a phase of clk, lower it after the step given (or after the
  // reading when stop_step is negative), at a delay from that step's falling edge
  task automatic run_test(input logic [1:0] select, input real rise_offset,
                          input int stop_step, input real fall_delay);
    prepare(select);
    at_phase(rise_offset);
    test_en = 1'b1;

    if (select[1]) begin
      repeat (8) @(negedge clk);
      expect_true(step < 1, "a test started with test_sel = 1x");
      #(fall_delay);
    end else if (stop_step < 0) begin
      wait_step(sense_step(select));
      #(3 * Period);
      read_bus();
      @(negedge clk);
      #(fall_delay);
    end else begin
      wait_step(stop_step);
      #(fall_delay - Settle);
    end
    test_en = 1'b0;
    finish_test();
  endtask

  // reset asserted at a delay from the falling edge of a step, then released with test_en
  // low, or high so that the test starts again
  task automatic reset_in_test(input logic [1:0] select, input int reset_step,
                               input real reset_delay, input logic keep_enable);
    prepare(select);
    at_phase(30.0);
    test_en = 1'b1;
    wait_step(reset_step);
    #(reset_delay - Settle);
    reset_fall_time = $realtime;
    rst_n = 1'b0;
    #(Period + 37.0);
    if (!keep_enable) test_en = 1'b0;
    #(Period);
    test_seen = 1'b0;
    tester_forcing = select == 2'b01;
    rst_n = 1'b1;
    if (keep_enable) begin
      wait_step(sense_step(select));
      #(3 * Period);
      read_bus();
      test_en = 1'b0;
    end
    finish_test();
  endtask

  // reset asserted between lowering test_en and the return to normal operation
  task automatic reset_while_leaving(input logic [1:0] select, input real reset_delay);
    prepare(select);
    at_phase(70.0);
    test_en = 1'b1;
    wait_step(7);
    #(20.0);
    test_en = 1'b0;
    @(negedge clk);
    #(reset_delay);
    reset_fall_time = $realtime;
    rst_n = 1'b0;
    #(Period + 11.0);
    rst_n = 1'b1;
    finish_test();
  endtask

  // test_en lowered 20 ns after F7 and raised again after a gap: a short gap is seen by no
  // falling edge and the test goes on, a longer one restarts the test at the release edge
  task automatic bounce_test(input logic [1:0] select, input real gap);
    prepare(select);
    at_phase(40.0);
    test_en = 1'b1;
    wait_step(7);
    #(20.0 - Settle);
    test_en = 1'b0;
    #(gap);
    test_en = 1'b1;
    if (gap < 180.0) begin
      repeat (3) @(negedge clk);
      expect_true(step == 10, $sformatf("step %0d after a short drop of test_en", step));
    end else begin
      wait_step(0);
      test_seen = 1'b0;
      tester_forcing = select == 2'b01;
      wait_step(sense_step(select));
      #(3 * Period);
      read_bus();
    end
    @(negedge clk);
    #(70.0);
    test_en = 1'b0;
    finish_test();
  endtask

  // a pulse of test_en between two falling edges of clk
  task automatic short_pulse(input real rise_offset, input real width);
    prepare(2'b00);
    at_phase(rise_offset);
    test_en = 1'b1;
    #(width);
    test_en = 1'b0;
    repeat (2) @(negedge clk);
    finish_test();
  endtask

  real phases[24];
  logic [1:0] modes[4] = '{2'b00, 2'b01, 2'b10, 2'b11};

  initial begin
    for (int i = 0; i < 20; i++) phases[i] = 10.0 * i + 5.0;
    phases[20] = 0.05;
    phases[21] = 99.95;
    phases[22] = 100.05;
    phases[23] = 199.95;

    rst_n = 1'bx;
    test_en = 1'b0;
    test_sel = 2'b00;
    #1;
    reset_fall_time = $realtime;
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    #(347.0);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // every mode, test_en rising and falling at every phase of clk
    foreach (modes[m])
      for (int i = 0; i < 24; i++)
        run_test(modes[m], phases[i], -1, phases[(5 * i + 3) % 24]);

    // test_en lowered mid-sequence, after each step and on both sides of each edge
    for (int select = 0; select < 2; select++)
      for (int stop = 0; stop <= 7; stop++)
        for (int i = 0; i < 24; i += 3)
          run_test(2'(select), phases[(i + stop) % 24], stop, phases[i]);

    // test_en dropped and raised again near the end of a test
    for (int select = 0; select < 2; select++) begin
      bounce_test(2'(select), 100.0);
      bounce_test(2'(select), 170.0);
      bounce_test(2'(select), 300.0);
      bounce_test(2'(select), 379.9);
    end

    // pulses of test_en that no falling edge sees, and that one edge sees
    short_pulse(110.0, 80.0);
    short_pulse(0.05, 99.9);
    short_pulse(90.0, 20.0);
    short_pulse(99.95, 0.1);

    // reset in each state, with clk low (50 ns after the edge) and high (150 ns)
    for (int select = 0; select < 2; select++)
      for (int state = -1; state <= 8; state++) begin
        reset_in_test(2'(select), state, 50.0, 1'b0);
        reset_in_test(2'(select), state, 150.0, 1'b0);
      end
    reset_in_test(2'b00, 6, 150.0, 1'b1);
    reset_in_test(2'b01, 3, 50.0, 1'b1);
    reset_in_test(2'b01, 5, 150.0, 1'b1);
    reset_while_leaving(2'b00, 50.0);
    reset_while_leaving(2'b01, 150.0);

    // fixed-seed random tests, with edges kept 5 ps or more away from clk's
    for (int i = 0; i < 200; i++) begin
      logic [1:0] select;
      real rise;
      real fall;
      int stop;
      select = 2'($random(seed));
      rise = 0.005 + ($unsigned($random(seed)) % 19999) / 100.0;
      fall = 0.005 + ($unsigned($random(seed)) % 19999) / 100.0;
      stop = $unsigned($random(seed)) % 10 - 2;
      if (stop > 7) stop = -1;
      run_test(select, rise, stop, fall);
    end

    $display("tests = %0d", tests);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(5.0e6);
    $display("time-out");
    $fatal(1);
  end

endmodule
