// Reset test of the conversion control: every output known once rst_n is asserted.
`timescale 1ns / 1ps

module logic_reset;

  localparam real PERIOD = 1000.0;
  localparam int OUTPUTS = 18;

  logic clk, rst_n, start, fast_mode, bias_ok, cmp;
  logic [11:0] code;
  logic done, busy, run, int_rst, fast, chop;

`ifdef GATES
  // The gate netlist has its code bus split into single-bit ports
  conversion_control dut (
      .clk(clk), .rst_n(rst_n), .start(start), .fast_mode(fast_mode), .bias_ok(bias_ok), .cmp(cmp),
      .\code[0] (code[0]), .\code[1] (code[1]), .\code[2] (code[2]), .\code[3] (code[3]),
      .\code[4] (code[4]), .\code[5] (code[5]), .\code[6] (code[6]), .\code[7] (code[7]),
      .\code[8] (code[8]), .\code[9] (code[9]), .\code[10] (code[10]), .\code[11] (code[11]),
      .done(done), .busy(busy), .run(run), .int_rst(int_rst), .fast(fast), .chop(chop)
  );
`else
  conversion_control dut (.*);
`endif

  // OUTPUT MONITOR
  logic [OUTPUTS-1:0] unknown = '0;
  int checks = 0;

  function automatic string output_name(input int index);
    if (index < 12) return $sformatf("code[%0d]", index);
    case (index)
      12: return "done";
      13: return "busy";
      14: return "run";
      15: return "int_rst";
      16: return "fast";
      default: return "chop";
    endcase
  endfunction

  task automatic check_outputs(input string when);
    logic [OUTPUTS-1:0] values;
    values = {chop, fast, int_rst, run, busy, done, code};
    checks++;
    for (int i = 0; i < OUTPUTS; i++)
      if (values[i] !== 1'b0 && values[i] !== 1'b1) begin
        if (!unknown[i]) $display("UNKNOWN at %0t: %s is %b %s", $time, output_name(i), values[i], when);
        unknown[i] = 1'b1;
      end
  endtask

  // Half periods of clk, with a check just before each edge
  task automatic half_periods(input int count, input string when);
    repeat (count) begin
      #(PERIOD / 2 - 1);
      check_outputs(when);
      #1 clk = !clk;
    end
  endtask

  task automatic settle_and_check(input string when);
    #(PERIOD / 4);
    check_outputs(when);
  endtask

  // ACTIVITY
  // The test means nothing unless the block leaves reset and converts
  bit idle_seen = 0, run_seen = 0, chop_seen = 0;
  always @(negedge clk) begin
    if (busy === 1'b0) idle_seen = 1;
    if (run === 1'b1) run_seen = 1;
    if (chop === 1'b1) chop_seen = 1;
  end

  // COMPARATOR STIMULUS
  // cmp follows the rising edge by 30 ns and is high on every third decision
  int decision = 0;
  always @(posedge clk)
    if (rst_n === 1'b1 && bias_ok === 1'b1) begin
      #30;
      decision = (decision + 1) % 3;
      cmp = (decision == 0);
    end

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // POWER-UP WITH THE CLOCK STOPPED
    // Every input starts unknown, the clock included
    #100;
    rst_n = 1'b0;
    settle_and_check("with rst_n asserted and clk unknown");
    clk = 1'b0;
    settle_and_check("with rst_n asserted and clk held low");
    clk = 1'b1;
    settle_and_check("with rst_n asserted and clk held high");

    // CLOCK RUNNING IN RESET
    // The host's other inputs are still unknown
    clk = 1'b0;
    half_periods(2 * 8, "with rst_n asserted, clk running and the other inputs unknown");
    {start, fast_mode, bias_ok, cmp} = 4'b0100;
    half_periods(2 * 2, "with rst_n asserted and clk running");

    // RELEASE AND ONE CONVERSION
    rst_n = 1'b1;
    half_periods(2 * 10, "after rst_n with bias_ok low");
    bias_ok = 1'b1;
    half_periods(2 * 40, "during the bias wait");
    start = 1'b1;
    half_periods(2, "at start");
    start = 1'b0;
    half_periods(2 * 2200, "during the conversion");

    // RESET MID-CONVERSION WITH THE CLOCK STOPPED
    // clk is low here, after an even number of half periods
    rst_n = 1'b0;
    settle_and_check("with rst_n asserted mid-conversion and clk held low");
    clk = 1'b1;
    settle_and_check("with rst_n asserted mid-conversion and clk held high");
    rst_n = 1'b1;
    half_periods(2 * 80, "after the second reset");
    start = 1'b1;
    half_periods(2 * 2, "at the second start");
    start = 1'b0;
    half_periods(2 * 40, "during the second conversion");

    // RESET MID-CONVERSION WITH THE CLOCK RUNNING
    // rst_n falls halfway between two edges, as from a host on another clock
    #(PERIOD / 4) rst_n = 1'b0;
    #(PERIOD / 4);
    half_periods(2 * 8, "with rst_n asserted mid-conversion and clk running");

    if (!(idle_seen && run_seen && chop_seen))
      $fatal(1, "the block never reached idle, run and chop (%0b%0b%0b)", idle_seen, run_seen, chop_seen);
    $display("%0d checks of %0d outputs", checks, OUTPUTS);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
