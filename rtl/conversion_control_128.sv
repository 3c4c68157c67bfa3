// Conversion control shortened to 128 cycles for transistor-level benches.
`timescale 1ns / 1ps

module conversion_control_128 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        fast_mode,
    input  logic        bias_ok,
    input  logic        cmp,
    output logic [11:0] code,
    output logic        done,
    output logic        busy,
    output logic        run,
    output logic        int_rst,
    output logic        fast,
    output logic        chop
);

  // The bias settles within a few microseconds of bias_ok, so the benches wait
  // 8 cycles instead of 32 and spend the saved time on the conversion itself.
  conversion_control #(.CYCLES_LOG2(7), .SETTLE_CYCLES(8)) control (.*);

endmodule
