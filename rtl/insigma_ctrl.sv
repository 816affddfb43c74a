// Insigma controller
`timescale 1ns / 1ps

module insigma_ctrl #(
    parameter int HOLD_CYCLES = 24,
    parameter int RELEASE_CYCLES = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [15:0] window,
    input  logic        dec,
    input  logic        range,
    output logic [15:0] count,
    output logic        done,
    output logic        ready,
    output logic        bias_en,
    output logic        loop_rst,
    output logic        ph,
    output logic        range_sel
);

  typedef enum logic [1:0] {
    OFF,
    HOLD,
    SETTLE,
    CONVERT
  } state_t;

  state_t state, state_next;
  logic [1:0] en_sync;
  logic [1:0] range_sync;
  logic enabled;
  logic [5:0] wake_timer, timer_next;
  logic [15:0] remaining;
  logic [15:0] tally;
  logic phase_enable;

  // Synchronise enable and range
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_sync <= '0;
      range_sync <= '0;
    end else begin
      en_sync <= {en_sync[0], en};
      range_sync <= {range_sync[0], range};
    end

  assign enabled = en_sync[1];

  // Wake sequence
  always_comb begin
    state_next = state;
    timer_next = wake_timer;
    if (!enabled) begin
      state_next = OFF;
      timer_next = '0;
    end else begin
      case (state)
        OFF: begin
          state_next = HOLD;
          timer_next = 6'(HOLD_CYCLES - 1);
        end
        HOLD:
          if (wake_timer == 0) begin
            state_next = SETTLE;
            timer_next = 6'(RELEASE_CYCLES - 1);
          end else timer_next = wake_timer - 1'b1;
        SETTLE:
          if (wake_timer == 0) state_next = CONVERT;
          else timer_next = wake_timer - 1'b1;
        default: ;
      endcase
    end
  end

  // Register the analog controls
  // range is taken with the edge that turns the bias on, so a change while converting waits for the next wake.
  // bias_en and loop_rst come from flip-flops, because a decode of two state bits that change
  // together can glitch (HOLD to SETTLE passes OFF, CONVERT to OFF passes HOLD).
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      wake_timer <= '0;
      bias_en <= 1'b0;
      loop_rst <= 1'b0;
      range_sel <= 1'b0;
    end else begin
      state <= state_next;
      wake_timer <= timer_next;
      bias_en <= (state_next != OFF);
      loop_rst <= (state_next == HOLD);
      if (state == OFF && enabled) range_sel <= range_sync[1];
    end

  assign phase_enable = (state == SETTLE) || (state == CONVERT);

  // Count decisions over each window
  // The decision of one phase edge is sampled at the next clock edge, after the comparator has resolved.
  // window is loaded only at a window start, so a change takes effect from the next window. A 0 loaded there
  // holds the counter, and window is then loaded again on every edge until it is non-zero.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remaining <= '0;
      tally <= '0;
      count <= '0;
      done  <= 1'b0;
      ready <= 1'b0;
    end else begin
      done <= 1'b0;
      if (state != CONVERT) begin
        remaining <= window;
        tally <= '0;
        if (state == HOLD) count <= '0;
        ready <= 1'b0;
      end else if (remaining == 0) begin
        remaining <= window;
      end else if (remaining == 1) begin
        count <= tally + {15'd0, dec & ~&tally};
        done  <= 1'b1;
        ready <= 1'b1;
        remaining <= window;
        tally <= '0;
      end else begin
        remaining <= remaining - 1'b1;
        if (dec && !(&tally)) tally <= tally + 1'b1;
      end
    end

  // Gate the phase clock
  insigma_clock_gate phase_gate (
      .clk(clk),
      .rst_n(rst_n),
      .enable(phase_enable),
      .gated(ph)
  );

endmodule

module insigma_clock_gate (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  // Synthesis would fold rst_n into the latch enable and leave a bare AND on the clock, so the kit's clock
  // gate stands in. It has no reset: a reset while clk is high ends ph at the falling edge rather than at once.
  sky130_fd_sc_hd__dlclkp_1 gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated)
  );
`else
  logic enable_latched;

  // Latch enable while the clock is low
  always_latch
    if (!rst_n) enable_latched <= 1'b0;
    else if (!clk) enable_latched <= enable;

  assign gated = clk & enable_latched;
`endif

endmodule
