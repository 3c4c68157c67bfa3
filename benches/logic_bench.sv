// Self-checking bench of the conversion control around the real-number model of the analog part.
`timescale 1ns / 1ps

module logic_bench;

  localparam int CYCLES_LOG2 = 12;
  localparam int CYCLES = 1 << CYCLES_LOG2;
  localparam int HALF = CYCLES / 2;
  localparam int RESET_CYCLES = 4;
  localparam int BIAS_LATENCY = 2 + 1 + 32;  // synchroniser, one state and the settling wait
  localparam int CODE_MAX = 4095;
  localparam real FAST_PERIOD = 1000.0;
  localparam real LOWPOWER_PERIOD = 10000.0;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, fast_mode = 1'b1;
  logic cmp_model, bias_model;
  logic [11:0] code;
  logic done, busy, run, int_rst, fast, chop;

  // BENCH OVERRIDES
  // bias_drop takes bias_ok away from the control as a supply dip would, and
  // cmp_high holds every decision at one to reach the counter's ceiling.
  logic bias_drop = 1'b0, cmp_high = 1'b0;
  wire bias_ok = bias_model && !bias_drop;
  wire cmp = cmp_model || cmp_high;

  conversion_control #(.CYCLES_LOG2(CYCLES_LOG2)) dut (
      .clk, .rst_n, .start, .fast_mode, .bias_ok, .cmp,
      .code, .done, .busy, .run, .int_rst, .fast, .chop
  );

  gostherm_analog u_model (.clk, .run, .int_rst, .fast, .chop, .cmp(cmp_model), .bias_ok(bias_model));

  // CLOCK
  // The host changes the clock together with fast_mode
  real period = FAST_PERIOD;
  always #(period / 2) clk = !clk;

  // TOLERANCE
  // Quantisation of a first-order incremental conversion gives one count. Each
  // packet's capacitor leaves with C_sel vint/gain of charge, a leak of
  // C_sel/(C_int gain) a cycle, so N times the largest leak bounds the dead zone.
  function automatic real tolerance();
    real largest, gain;
    largest = u_model.c_ptat > u_model.c_vbe ? u_model.c_ptat : u_model.c_vbe;
    gain = u_model.gain_fast < u_model.gain_lowpower ? u_model.gain_fast : u_model.gain_lowpower;
    return 1.0 + CYCLES * largest / (u_model.c_int * gain);
  endfunction

  int failures = 0, checks = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // RECORDERS
  int run_cycles = 0, ones_seen = 0, done_count = 0, chop_low = 0, chop_high = 0, chop_misplaced = 0;
  int clear_cycles = 0, reset_before_run = 0, run_starts = 0;
  bit run_before = 0;

  always @(negedge clk) begin
    if (run) begin
      if (chop !== (run_cycles % CYCLES >= HALF)) chop_misplaced++;
      if (chop) chop_high++;
      else chop_low++;
      if (ones_seen < CODE_MAX) ones_seen += cmp;
      run_cycles++;
    end
    if (done) done_count++;
  end

  always @(posedge clk) begin
    if (run && !run_before) begin
      reset_before_run = clear_cycles;
      run_starts++;
    end
    clear_cycles = run ? 0 : clear_cycles + 1;
    run_before = run;
  end

  task automatic clear_records;
    run_cycles = 0;
    ones_seen = 0;
    done_count = 0;
    chop_low = 0;
    chop_high = 0;
    chop_misplaced = 0;
    run_starts = 0;
  endtask

  // INVARIANTS
  // Checked mid-cycle, where every register output is settled
  always @(negedge clk)
    if (rst_n) begin
      if (int_rst !== !run) check(0, "int_rst is the complement of run");
      if (done && busy) check(0, "done never rises while busy");
      if (chop && !run) check(0, "chop is low outside run");
      if (^{code, done, busy, run, int_rst, fast, chop} === 1'bx) check(0, "no output is unknown");
    end

  // chop falls no later than the edge that raises int_rst
  always @(posedge int_rst)
    if (rst_n) begin
      #1;
      if (chop !== 1'b0) check(0, "chop is low when int_rst rises");
    end

  // STEPS
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic pulse_start;
    start = 1'b1;
    cycles(1);
    start = 1'b0;
  endtask

  task automatic wait_done(input int limit, output bit seen);
    seen = 0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(posedge clk);
      #1;
      seen = done;
    end
    // Let the recorders see the last half cycle
    @(negedge clk);
    #1;
  endtask

  // A finished conversion, checked from the recorders since clear_records
  task automatic check_conversion(input string label);
    real expected;
    string mode;
    check(run_cycles == CYCLES, $sformatf("%s: run is high for %0d cycles (saw %0d)", label, CYCLES, run_cycles));
    check(code == 12'(ones_seen), $sformatf("%s: code %0d is the count of ones %0d", label, code, ones_seen));
    check(chop_low == HALF && chop_high == HALF && chop_misplaced == 0,
          $sformatf("%s: chop is low for the first %0d cycles of run and high for the last %0d (saw %0d, %0d, %0d misplaced)",
                    label, HALF, HALF, chop_low, chop_high, chop_misplaced));
    check(reset_before_run >= RESET_CYCLES,
          $sformatf("%s: int_rst is high for %0d cycles before run (saw %0d)", label, RESET_CYCLES, reset_before_run));
    if (!cmp_high) begin
      expected = CYCLES * u_model.mu;
      mode = fast ? "fast" : "low-power";
      $display("%s: code %0d, %0d mu = %.3f, %s mode", label, code, CYCLES, expected, mode);
      check(code >= expected - tolerance() && code <= expected + tolerance(),
            $sformatf("%s: code %0d is within %.3f of %0d mu = %.3f (mu %.6f, %s mode)", label, code, tolerance(),
                      CYCLES, expected, u_model.mu, mode));
    end
  endtask

  task automatic convert(input string label);
    bit seen;
    int held;
    clear_records();
    pulse_start();
    check(busy, $sformatf("%s: a start while idle is accepted", label));
    wait_done(CYCLES + 40, seen);
    check(seen, $sformatf("%s: done after one conversion", label));
    check_conversion(label);
    held = code;
    cycles(1);
    check(!done && !busy, $sformatf("%s: done lasts one cycle and the block is idle", label));
    cycles(10);
    check(code == 12'(held), $sformatf("%s: code holds after done", label));
  endtask

  task automatic set_mode(input bit mode);
    fast_mode = mode;
    period = mode ? FAST_PERIOD : LOWPOWER_PERIOD;
  endtask

  bit seen;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // START HELD FROM RESET
    // bias_ok is held back for 100 cycles, past the model's own start-up. Nothing
    // may integrate before it, and the first done carries a full conversion.
    start = 1'b1;
    bias_drop = 1'b1;
    cycles(3);
    rst_n = 1'b1;
    clear_records();
    cycles(100);
    check(bias_model, "the model's bias_ok is up within 100 cycles");
    check(run_cycles == 0 && done_count == 0 && busy, "nothing integrates before bias_ok and busy is high");
    bias_drop = 1'b0;
    cycles(BIAS_LATENCY - 1);
    check(!run && busy, "the block waits for the settling cycles after bias_ok");
    wait_done(CYCLES + 60, seen);
    check(seen, "start held from reset gives a done once bias_ok has settled");
    check_conversion("first conversion");

    // BACK TO BACK
    clear_records();
    wait_done(CYCLES + 20, seen);
    check(seen && done_count == 1, "start held high gives back-to-back conversions");
    check_conversion("back-to-back conversion");
    start = 1'b0;
    cycles(2);
    check(!busy && !run, "the block stays idle once start falls");

    // CODES IN FAST MODE
    convert("fast conversion");

    // START WHILE BUSY
    clear_records();
    pulse_start();
    cycles(40);
    pulse_start();
    cycles(HALF);
    pulse_start();
    wait_done(CYCLES + 20, seen);
    check(seen && done_count == 1 && run_starts == 1, "a start while busy neither restarts nor adds a done");
    check_conversion("conversion with starts while busy");
    cycles(2);
    check(!busy, "a start while busy leaves no conversion queued");

    // START AT THE END OF THE BIAS WAIT
    // bias_ok leaves and returns while idle; a one-cycle start in the last busy
    // cycle is ignored and one in the first idle cycle is accepted.
    bias_drop = 1'b1;
    cycles(4);
    check(busy, "busy rises when bias_ok falls while idle");
    pulse_start();
    cycles(10);
    check(busy && !run, "a start without bias_ok is refused and busy stays high");
    bias_drop = 1'b0;
    cycles(BIAS_LATENCY - 1);
    check(busy, "busy stays high through the bias wait");
    pulse_start();
    check(!busy, $sformatf("busy falls %0d cycles after bias_ok", BIAS_LATENCY));
    cycles(3);
    check(!busy && !run, "a start in the last busy cycle is ignored");
    convert("conversion after the bias wait");

    // LOSS OF BIAS_OK MID-CONVERSION
    clear_records();
    pulse_start();
    cycles(HALF + 20);
    check(run && chop, "run and chop are high in the second half");
    bias_drop = 1'b1;
    cycles(4);
    check(busy && !run && int_rst && !chop, "a loss of bias_ok ends run and chop and keeps busy high");
    wait_done(CYCLES + 20, seen);
    check(!seen && done_count == 0, "the abandoned conversion gives no done");
    bias_drop = 1'b0;
    cycles(BIAS_LATENCY);
    check(!busy, "the block is idle again after the bias wait");

    // MODE CHANGE MID-CONVERSION
    clear_records();
    pulse_start();
    cycles(60);
    set_mode(1'b0);
    cycles(3);
    check(!fast && !run && busy && !chop, "a change of fast_mode abandons the conversion and takes the new mode");
    clear_records();
    wait_done(CYCLES + 20, seen);
    check(seen && done_count == 1, "the abandoned conversion gives no done and the restarted one does");
    check_conversion("conversion restarted in low-power mode");
    cycles(2);

    // CODES IN LOW-POWER MODE
    convert("low-power conversion");

    // MODE CHANGE IN THE SECOND HALF
    // chop is high here, so it must fall with run
    clear_records();
    pulse_start();
    cycles(HALF + 30);
    check(run && chop, "run and chop are high before the second mode change");
    set_mode(1'b1);
    cycles(3);
    check(fast && !run && busy && !chop, "a change of fast_mode in the second half ends chop with run");
    clear_records();
    wait_done(CYCLES + 20, seen);
    check(seen && done_count == 1, "the conversion restarted in fast mode gives one done");
    check_conversion("conversion restarted in fast mode");
    cycles(2);
    convert("fast conversion after low-power");

    // SATURATION
    // Every decision at one would count 4096, one more than the counter holds
    cmp_high = 1'b1;
    convert("conversion with every decision at one");
    check(code == 12'(CODE_MAX), $sformatf("the counter saturates at %0d (code %0d)", CODE_MAX, code));
    cmp_high = 1'b0;
    convert("fast conversion after saturation");

    $display("tolerance of the code %.3f counts", tolerance());
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
