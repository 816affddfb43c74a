* Controller deck: the controller image alone, which turns the bias on a few cycles after en
* The controller's path is written as in benches/chip.spice, so the composer must place it.
.param vdd=1.8
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n
.model to_level dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n
vclk clk 0 pulse(0 1.8 100n 1n 1n 124n 250n)
vrst rst_n 0 pwl(0 0 50n 0 51n 1.8)
ven en 0 pwl(0 0 200n 0 201n 1.8)
ain [clk rst_n en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ [d_clk d_rst_n d_en d_w15 d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_dec d_range] to_logic
actrl [d_clk d_rst_n d_en d_w15 d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_dec d_range]
+ [d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_ready d_bias_en d_loop_rst d_ph d_range_sel] controller
aout [d_bias_en] [bias_en] to_level
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/insigma_ctrl.vvp"]
.tran 1n 2u
.measure tran bias_en_v find v(bias_en) at=2u
.end
