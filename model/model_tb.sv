// One conversion of the conversion control around the analog model, code printed at done.
`timescale 1ns / 1ps

module model_tb;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, fast_mode = 1'b1;
  logic run, int_rst, fast, chop, cmp, bias_ok, done, busy;
  logic [11:0] code;
  real period_ns;
  integer cycles;
  integer fast_arg;

`ifdef SHORT_CONVERSION
  localparam int CYCLES = 128;
  localparam int LIMIT = 400;
  conversion_control_128 u_control (.*);
`else
  localparam int CYCLES = 4096;
  localparam int LIMIT = 4400;
  conversion_control u_control (.*);
`endif
  gostherm_analog u_model (.*);

  // HOST
  // The clock rises half a period in and runs at 50% duty, as in the transistor benches
  initial begin
    if (!$value$plusargs("fast=%d", fast_arg)) fast_arg = 1;
    fast_mode = fast_arg != 0;
    period_ns = fast_mode ? 1000.0 : 10000.0;
    #(period_ns / 2.0);
    forever begin
      clk = 1'b1;
      #(period_ns / 2.0);
      clk = 1'b0;
      #(period_ns / 2.0);
    end
  end

  initial begin
    #1;
    repeat (3) @(posedge clk);
    #(period_ns / 4.0) rst_n = 1'b1;
    start = 1'b1;
  end

  // RESULT
  initial begin
    cycles = 0;
    #1;
    while (done !== 1'b1 && cycles < LIMIT + $rtoi(u_model.bias_ok_us * 1000.0 / period_ns)) begin
      @(posedge clk);
      #1 cycles = cycles + 1;
    end
    if (done !== 1'b1) $fatal(1, "model_tb: no done within %0d cycles", cycles);
    $display("code = %0d", code);
    $display("cycles = %0d", CYCLES);
    $display("mu = %.9f", u_model.mu);
    $display("ideal_code = %.4f", CYCLES * u_model.mu);
    $finish;
  end

endmodule
