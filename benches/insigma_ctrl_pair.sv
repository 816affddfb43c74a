// Two controllers in one simulation
`timescale 1ns / 1ps

// Icarus runs once per ngspice process, so benches that convert two currents side by side share one VVP image.
module insigma_ctrl_pair (
    input  logic        clk_a,
    input  logic        rst_n_a,
    input  logic        en_a,
    input  logic [15:0] window_a,
    input  logic        dec_a,
    input  logic        range_a,
    input  logic        clk_b,
    input  logic        rst_n_b,
    input  logic        en_b,
    input  logic [15:0] window_b,
    input  logic        dec_b,
    input  logic        range_b,
    output logic [15:0] count_a,
    output logic        done_a,
    output logic        ready_a,
    output logic        bias_en_a,
    output logic        loop_rst_a,
    output logic        ph_a,
    output logic        range_sel_a,
    output logic [15:0] count_b,
    output logic        done_b,
    output logic        ready_b,
    output logic        bias_en_b,
    output logic        loop_rst_b,
    output logic        ph_b,
    output logic        range_sel_b
);

  insigma_ctrl controller_a (
      .clk(clk_a),
      .rst_n(rst_n_a),
      .en(en_a),
      .window(window_a),
      .dec(dec_a),
      .range(range_a),
      .count(count_a),
      .done(done_a),
      .ready(ready_a),
      .bias_en(bias_en_a),
      .loop_rst(loop_rst_a),
      .ph(ph_a),
      .range_sel(range_sel_a)
  );

  insigma_ctrl controller_b (
      .clk(clk_b),
      .rst_n(rst_n_b),
      .en(en_b),
      .window(window_b),
      .dec(dec_b),
      .range(range_b),
      .count(count_b),
      .done(done_b),
      .ready(ready_b),
      .bias_en(bias_en_b),
      .loop_rst(loop_rst_b),
      .ph(ph_b),
      .range_sel(range_sel_b)
  );

endmodule
