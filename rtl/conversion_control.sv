// Sequencing, ones counter and mode register of the incremental modulator.
`timescale 1ns / 1ps

module conversion_control #(
    parameter int CYCLES_LOG2 = 12,
    parameter int SETTLE_CYCLES = 32,
    parameter int RESET_CYCLES = 4
) (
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

  localparam int CYCLES = 1 << CYCLES_LOG2;
  localparam int HALF = CYCLES / 2;
  localparam logic [11:0] CODE_MAX = 12'hfff;

  typedef enum logic [2:0] {
    WAIT_BIAS,
    SETTLE,
    IDLE,
    CLEAR,
    INTEGRATE,
    FINISH
  } state_t;

  state_t state;
  logic [CYCLES_LOG2-1:0] cycle_count;
  logic [5:0] wait_count;
  logic [11:0] ones;
  logic bias_meta, bias_sync;
  logic cmp_fall;

  // BIAS_OK SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bias_meta <= 1'b0;
      bias_sync <= 1'b0;
    end else begin
      bias_meta <= bias_ok;
      bias_sync <= bias_meta;
    end

  // COMPARATOR CAPTURE
  // The comparator decides on the rising edge of phase 1, so its output is
  // taken half a cycle later, on the falling edge, while it is quiet.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) cmp_fall <= 1'b0;
    else cmp_fall <= cmp;

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= WAIT_BIAS;
      wait_count  <= '0;
      cycle_count <= '0;
      ones        <= '0;
      code        <= '0;
      done        <= 1'b0;
      run         <= 1'b0;
      fast        <= 1'b0;
      chop        <= 1'b0;
    end else begin
      done <= 1'b0;

      if (run && ones != CODE_MAX) ones <= ones + {11'd0, cmp_fall};

      if (!bias_sync) begin
        state      <= WAIT_BIAS;
        wait_count <= '0;
        run        <= 1'b0;
        chop       <= 1'b0;
      end else begin
        case (state)
          WAIT_BIAS: state <= SETTLE;

          SETTLE: begin
            wait_count <= wait_count + 6'd1;
            if (wait_count == 6'(SETTLE_CYCLES - 1)) state <= IDLE;
          end

          IDLE:
            if (start) begin
              state      <= CLEAR;
              fast       <= fast_mode;
              wait_count <= '0;
            end

          CLEAR:
            if (fast_mode != fast) begin
              fast       <= fast_mode;
              wait_count <= '0;
            end else begin
              wait_count <= wait_count + 6'd1;
              if (wait_count == 6'(RESET_CYCLES - 1)) begin
                state       <= INTEGRATE;
                run         <= 1'b1;
                ones        <= '0;
                cycle_count <= '0;
              end
            end

          INTEGRATE:
            if (fast_mode != fast) begin
              // Mode change: abandon without done and restart in the new mode
              state      <= CLEAR;
              fast       <= fast_mode;
              run        <= 1'b0;
              chop       <= 1'b0;
              wait_count <= '0;
            end else begin
              cycle_count <= cycle_count + 1'b1;
              // The op-amp's chopper swaps once, halfway through run.
              if (cycle_count == CYCLES_LOG2'(HALF - 1)) chop <= 1'b1;
              if (cycle_count == CYCLES_LOG2'(CYCLES - 1)) begin
                state <= FINISH;
                run   <= 1'b0;
                chop  <= 1'b0;
              end
            end

          FINISH: begin
            state <= IDLE;
            code  <= ones;
            done  <= 1'b1;
          end

          default: state <= WAIT_BIAS;
        endcase
      end
    end

  // The integrator stays in reset whenever it is not integrating, so that an
  // idle integrator cannot drift into the reset switch's well junction.
  assign int_rst = !run;
  assign busy    = state != IDLE;

endmodule
