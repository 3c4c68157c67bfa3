// Sequence checks of the conversion control against its pin behaviour.
`timescale 1ns / 1ps

module conversion_control_tb;

  localparam int CYCLES_LOG2 = 7;
  localparam int CYCLES = 1 << CYCLES_LOG2;
  localparam int BIAS_LATENCY = 2 + 1 + 32;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, fast_mode = 1'b1, bias_ok = 1'b0, cmp = 1'b0;
  logic [11:0] code;
  logic done, busy, run, int_rst, fast, chop;
  int passed = 0, failed = 0;
  int cmp_period = 3;  // cmp is high on every third falling edge
  int cmp_phase = 0;

  conversion_control #(.CYCLES_LOG2(CYCLES_LOG2)) dut (.*);

  always #500 clk = !clk;

  // COMPARATOR STIMULUS
  // cmp changes shortly after the rising edge, as the comparator does.
  always @(posedge clk) begin
    #30;
    cmp_phase = (cmp_phase + 1) % cmp_period;
    cmp = (cmp_phase == 0);
  end

  // RECORDERS
  int run_cycles = 0, ones_seen = 0, done_count = 0, clear_cycles = 0, max_clear = 0;
  int reset_before_run = 0;
  // chop must be low for the first half of run and high for the second
  int chop_misplaced = 0, chop_cycles = 0;
  always @(negedge clk) if (run) begin
    if (chop !== (run_cycles % CYCLES >= CYCLES / 2)) chop_misplaced++;
    chop_cycles += chop;
    run_cycles++;
    ones_seen += cmp;
  end
  always @(negedge clk) if (done) done_count++;
  always @(posedge clk) begin
    if (int_rst && !run) clear_cycles++;
    else if (run && clear_cycles != 0) begin
      reset_before_run = clear_cycles;
      clear_cycles = 0;
    end
  end

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic clear_records;
    chop_misplaced = 0;
    chop_cycles = 0;
    run_cycles = 0;
    ones_seen = 0;
    done_count = 0;
  endtask

  task automatic wait_done(input int limit, output bit seen);
    seen = 0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(posedge clk);
      #1;
      seen = done;
    end
    @(negedge clk);
    #1;
  endtask

  // Invariants at every edge
  always @(posedge clk) begin
    #2;
    if (rst_n) begin
      if (int_rst !== !run) begin
        failed++;
        $display("FAIL at %0t: int_rst is not the complement of run", $time);
      end
      if (done && busy) begin
        failed++;
        $display("FAIL at %0t: done while busy", $time);
      end
      if (chop && !run) begin
        failed++;
        $display("FAIL at %0t: chop high outside run or with int_rst", $time);
      end
      if (^{code, done, busy, run, int_rst, fast, chop} === 1'bx) begin
        failed++;
        $display("FAIL at %0t: unknown output", $time);
      end
    end
  end

  bit seen;
  int expected;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // RESET AND BIAS WAIT
    cycles(3);
    rst_n = 1'b1;
    cycles(2);
    check(busy && int_rst && !run && !done, "busy, in reset and idle after rst_n with no bias");

    // A start pulse while bias is missing is refused and busy says so
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    cycles(20);
    check(busy && !run, "start without bias_ok is refused and busy stays high");

    // Two synchroniser stages, one state change and 32 settling cycles
    bias_ok = 1'b1;
    cycles(BIAS_LATENCY - 1);
    check(busy, "busy through the settling wait");
    start = 1'b1;  // last busy cycle: must be ignored
    cycles(1);
    start = 1'b0;
    check(!busy, $sformatf("busy falls %0d cycles after bias_ok", BIAS_LATENCY));
    cycles(3);
    check(!busy && !run, "start during the last busy cycle is ignored");

    // ONE CONVERSION
    clear_records();
    start = 1'b1;  // first idle cycle: accepted
    cycles(1);
    start = 1'b0;
    check(busy, "start on the first idle cycle is accepted");
    wait_done(CYCLES + 20, seen);
    check(seen, "done after one conversion");
    check(run_cycles == CYCLES, $sformatf("run high for exactly %0d cycles (saw %0d)", CYCLES, run_cycles));
    check(code == 12'(ones_seen), $sformatf("code %0d equals the ones seen %0d", code, ones_seen));
    check(chop_cycles == CYCLES / 2 && chop_misplaced == 0,
          $sformatf("chop high for the second %0d cycles of run (saw %0d, %0d misplaced)", CYCLES / 2, chop_cycles,
                    chop_misplaced));
    check(reset_before_run >= 4, $sformatf("int_rst high at least 4 cycles before run (saw %0d)", reset_before_run));
    cycles(1);
    check(!done, "done lasts one cycle");
    expected = code;
    cycles(10);
    check(code == 12'(expected), "code holds after done");

    // START WHILE BUSY
    clear_records();
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    cycles(40);
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    wait_done(CYCLES + 20, seen);
    check(seen && done_count == 1, "start while busy neither restarts nor adds a done");
    check(run_cycles == CYCLES, "start while busy leaves the count of cycles alone");

    // BACK TO BACK
    clear_records();
    start = 1'b1;
    wait_done(CYCLES + 20, seen);
    wait_done(CYCLES + 20, seen);
    start = 1'b0;
    check(seen && done_count == 2, "start held high gives back-to-back conversions");
    check(chop_cycles == CYCLES && chop_misplaced == 0, "chop halves repeat in back-to-back conversions");
    wait_done(CYCLES + 20, seen);

    // MODE CHANGE WHILE BUSY (DR6)
    clear_records();
    fast_mode = 1'b1;
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    cycles(60);
    fast_mode = 1'b0;
    cycles(3);
    check(fast == 1'b0 && !run && busy && !chop, "a mode change abandons the conversion and restarts in the new mode");
    clear_records();
    wait_done(CYCLES + 20, seen);
    check(seen && done_count == 1, "the abandoned conversion gives no done, the restarted one does");
    check(run_cycles == CYCLES && code == 12'(ones_seen), "restarted conversion counts a full conversion");
    check(chop_cycles == CYCLES / 2 && chop_misplaced == 0, "the restarted conversion chops at its own half");

    // BIAS LOSS WHILE BUSY
    clear_records();
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    cycles(CYCLES / 2 + 20);
    check(chop && run, "chop high in the second half before the loss of bias_ok");
    bias_ok = 1'b0;
    cycles(4);
    check(busy && !run && int_rst && !chop, "loss of bias_ok ends the conversion and chop, busy stays high");
    wait_done(CYCLES + 20, seen);
    check(!seen && done_count == 0, "no done after the loss of bias_ok");
    bias_ok = 1'b1;
    cycles(BIAS_LATENCY);
    check(!busy, "the block is free again after bias_ok returns and the wait");

    // LATE BIAS WITH START HELD (DR5)
    rst_n = 1'b0;
    bias_ok = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    start = 1'b1;
    clear_records();
    cycles(100);
    check(run_cycles == 0 && done_count == 0, "nothing integrates before bias_ok");
    bias_ok = 1'b1;
    wait_done(CYCLES + 60, seen);
    start = 1'b0;
    check(seen && run_cycles == CYCLES && code == 12'(ones_seen), "first done after bias_ok carries a full conversion");
    wait_done(CYCLES + 20, seen);

    // SATURATION
    cmp_period = 1;
    clear_records();
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    wait_done(CYCLES + 20, seen);
    check(seen && code == 12'(CYCLES), $sformatf("all ones give %0d (saw %0d)", CYCLES, code));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
