* Insigma macro with its controller
* A single threshold at half supply keeps the bridge from passing an unknown state, which Verilog would see as a second edge.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
.model to_level dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* standard-cell drivers and the analog front end
.subckt insigma_macro vdd vdig vss pin vrefhi vreflo vdump vret ph_core loop_rst_core bias_en_core range_core dec_buf
xbuf_ph ph_core vss vss vdig vdig ph sky130_fd_sc_hd__clkbuf_4
xbuf_rst loop_rst_core vss vss vdig vdig loop_rst sky130_fd_sc_hd__buf_2
xbuf_bias bias_en_core vss vss vdig vdig bias_en sky130_fd_sc_hd__buf_2
xbuf_range range_core vss vss vdig vdig range_sel sky130_fd_sc_hd__buf_2
xbuf_dec dec vss vss vdig vdig dec_buf sky130_fd_sc_hd__buf_1
xafe vdd vss pin vrefhi vreflo vdump vret ph loop_rst bias_en range_sel dec afe
.ends insigma_macro

.subckt insigma_chip vdd vdig vss clk rst_n en pin vrefhi vreflo vdump vret count ready done window=256 range=0

* range setting
vrange range_in vss {vdd*range}

* window setting
vw15 w15 vss {vdd*(floor(window/32768)-2*floor(window/65536))}
vw14 w14 vss {vdd*(floor(window/16384)-2*floor(window/32768))}
vw13 w13 vss {vdd*(floor(window/8192)-2*floor(window/16384))}
vw12 w12 vss {vdd*(floor(window/4096)-2*floor(window/8192))}
vw11 w11 vss {vdd*(floor(window/2048)-2*floor(window/4096))}
vw10 w10 vss {vdd*(floor(window/1024)-2*floor(window/2048))}
vw9 w9 vss {vdd*(floor(window/512)-2*floor(window/1024))}
vw8 w8 vss {vdd*(floor(window/256)-2*floor(window/512))}
vw7 w7 vss {vdd*(floor(window/128)-2*floor(window/256))}
vw6 w6 vss {vdd*(floor(window/64)-2*floor(window/128))}
vw5 w5 vss {vdd*(floor(window/32)-2*floor(window/64))}
vw4 w4 vss {vdd*(floor(window/16)-2*floor(window/32))}
vw3 w3 vss {vdd*(floor(window/8)-2*floor(window/16))}
vw2 w2 vss {vdd*(floor(window/4)-2*floor(window/8))}
vw1 w1 vss {vdd*(floor(window/2)-2*floor(window/4))}
vw0 w0 vss {vdd*(floor(window/1)-2*floor(window/2))}

* controller RTL in Icarus
ain [clk rst_n en w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 dec_buf range_in]
+ [d_clk d_rst_n d_en d_w15 d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_dec d_range] to_logic
actrl [d_clk d_rst_n d_en d_w15 d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_dec d_range]
+ [d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_ready d_bias_en d_loop_rst d_ph d_range_sel] controller
aout [d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_ready d_bias_en d_loop_rst d_ph d_range_sel]
+ [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done ready bias_en_core loop_rst_core ph_core range_core] to_level
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/insigma_ctrl.vvp"]

* macro
xmacro vdd vdig vss pin vrefhi vreflo vdump vret ph_core loop_rst_core bias_en_core range_core dec_buf insigma_macro

* count readout in volts, 1 mV a count
bcount count vss v = 1m*(1*(v(c0)>0.9)+2*(v(c1)>0.9)+4*(v(c2)>0.9)+8*(v(c3)>0.9)+16*(v(c4)>0.9)+32*(v(c5)>0.9)+64*(v(c6)>0.9)+128*(v(c7)>0.9)+256*(v(c8)>0.9)+512*(v(c9)>0.9)+1024*(v(c10)>0.9)+2048*(v(c11)>0.9)+4096*(v(c12)>0.9)+8192*(v(c13)>0.9)+16384*(v(c14)>0.9)+32768*(v(c15)>0.9))
.ends insigma_chip

* Icarus runs once per ngspice process, so two conversions side by side share one controller image.
.subckt insigma_chip_pair vdd vdig vss
+ clk_a rst_n_a en_a pin_a vrefhi_a vreflo_a vdump_a vret_a count_a ready_a done_a
+ clk_b rst_n_b en_b pin_b vrefhi_b vreflo_b vdump_b vret_b count_b ready_b done_b
+ window_a=256 window_b=256 range_a=0 range_b=0

* range settings
vrange_a range_in_a vss {vdd*range_a}
vrange_b range_in_b vss {vdd*range_b}

* window settings
vw15_a w15_a vss {vdd*(floor(window_a/32768)-2*floor(window_a/65536))}
vw14_a w14_a vss {vdd*(floor(window_a/16384)-2*floor(window_a/32768))}
vw13_a w13_a vss {vdd*(floor(window_a/8192)-2*floor(window_a/16384))}
vw12_a w12_a vss {vdd*(floor(window_a/4096)-2*floor(window_a/8192))}
vw11_a w11_a vss {vdd*(floor(window_a/2048)-2*floor(window_a/4096))}
vw10_a w10_a vss {vdd*(floor(window_a/1024)-2*floor(window_a/2048))}
vw9_a w9_a vss {vdd*(floor(window_a/512)-2*floor(window_a/1024))}
vw8_a w8_a vss {vdd*(floor(window_a/256)-2*floor(window_a/512))}
vw7_a w7_a vss {vdd*(floor(window_a/128)-2*floor(window_a/256))}
vw6_a w6_a vss {vdd*(floor(window_a/64)-2*floor(window_a/128))}
vw5_a w5_a vss {vdd*(floor(window_a/32)-2*floor(window_a/64))}
vw4_a w4_a vss {vdd*(floor(window_a/16)-2*floor(window_a/32))}
vw3_a w3_a vss {vdd*(floor(window_a/8)-2*floor(window_a/16))}
vw2_a w2_a vss {vdd*(floor(window_a/4)-2*floor(window_a/8))}
vw1_a w1_a vss {vdd*(floor(window_a/2)-2*floor(window_a/4))}
vw0_a w0_a vss {vdd*(floor(window_a/1)-2*floor(window_a/2))}
vw15_b w15_b vss {vdd*(floor(window_b/32768)-2*floor(window_b/65536))}
vw14_b w14_b vss {vdd*(floor(window_b/16384)-2*floor(window_b/32768))}
vw13_b w13_b vss {vdd*(floor(window_b/8192)-2*floor(window_b/16384))}
vw12_b w12_b vss {vdd*(floor(window_b/4096)-2*floor(window_b/8192))}
vw11_b w11_b vss {vdd*(floor(window_b/2048)-2*floor(window_b/4096))}
vw10_b w10_b vss {vdd*(floor(window_b/1024)-2*floor(window_b/2048))}
vw9_b w9_b vss {vdd*(floor(window_b/512)-2*floor(window_b/1024))}
vw8_b w8_b vss {vdd*(floor(window_b/256)-2*floor(window_b/512))}
vw7_b w7_b vss {vdd*(floor(window_b/128)-2*floor(window_b/256))}
vw6_b w6_b vss {vdd*(floor(window_b/64)-2*floor(window_b/128))}
vw5_b w5_b vss {vdd*(floor(window_b/32)-2*floor(window_b/64))}
vw4_b w4_b vss {vdd*(floor(window_b/16)-2*floor(window_b/32))}
vw3_b w3_b vss {vdd*(floor(window_b/8)-2*floor(window_b/16))}
vw2_b w2_b vss {vdd*(floor(window_b/4)-2*floor(window_b/8))}
vw1_b w1_b vss {vdd*(floor(window_b/2)-2*floor(window_b/4))}
vw0_b w0_b vss {vdd*(floor(window_b/1)-2*floor(window_b/2))}

* two controllers in Icarus
ain [clk_a rst_n_a en_a w15_a w14_a w13_a w12_a w11_a w10_a w9_a w8_a w7_a w6_a w5_a w4_a w3_a w2_a w1_a w0_a dec_buf_a range_in_a clk_b rst_n_b en_b w15_b w14_b w13_b w12_b w11_b w10_b w9_b w8_b w7_b w6_b w5_b w4_b w3_b w2_b w1_b w0_b dec_buf_b range_in_b]
+ [d_clk_a d_rst_n_a d_en_a d_w15_a d_w14_a d_w13_a d_w12_a d_w11_a d_w10_a d_w9_a d_w8_a d_w7_a d_w6_a d_w5_a d_w4_a d_w3_a d_w2_a d_w1_a d_w0_a d_dec_a d_range_a d_clk_b d_rst_n_b d_en_b d_w15_b d_w14_b d_w13_b d_w12_b d_w11_b d_w10_b d_w9_b d_w8_b d_w7_b d_w6_b d_w5_b d_w4_b d_w3_b d_w2_b d_w1_b d_w0_b d_dec_b d_range_b] to_logic
actrl [d_clk_a d_rst_n_a d_en_a d_w15_a d_w14_a d_w13_a d_w12_a d_w11_a d_w10_a d_w9_a d_w8_a d_w7_a d_w6_a d_w5_a d_w4_a d_w3_a d_w2_a d_w1_a d_w0_a d_dec_a d_range_a d_clk_b d_rst_n_b d_en_b d_w15_b d_w14_b d_w13_b d_w12_b d_w11_b d_w10_b d_w9_b d_w8_b d_w7_b d_w6_b d_w5_b d_w4_b d_w3_b d_w2_b d_w1_b d_w0_b d_dec_b d_range_b]
+ [d_c15_a d_c14_a d_c13_a d_c12_a d_c11_a d_c10_a d_c9_a d_c8_a d_c7_a d_c6_a d_c5_a d_c4_a d_c3_a d_c2_a d_c1_a d_c0_a d_done_a d_ready_a d_bias_en_a d_loop_rst_a d_ph_a d_range_sel_a d_c15_b d_c14_b d_c13_b d_c12_b d_c11_b d_c10_b d_c9_b d_c8_b d_c7_b d_c6_b d_c5_b d_c4_b d_c3_b d_c2_b d_c1_b d_c0_b d_done_b d_ready_b d_bias_en_b d_loop_rst_b d_ph_b d_range_sel_b] controller_pair
aout [d_c15_a d_c14_a d_c13_a d_c12_a d_c11_a d_c10_a d_c9_a d_c8_a d_c7_a d_c6_a d_c5_a d_c4_a d_c3_a d_c2_a d_c1_a d_c0_a d_done_a d_ready_a d_bias_en_a d_loop_rst_a d_ph_a d_range_sel_a d_c15_b d_c14_b d_c13_b d_c12_b d_c11_b d_c10_b d_c9_b d_c8_b d_c7_b d_c6_b d_c5_b d_c4_b d_c3_b d_c2_b d_c1_b d_c0_b d_done_b d_ready_b d_bias_en_b d_loop_rst_b d_ph_b d_range_sel_b]
+ [c15_a c14_a c13_a c12_a c11_a c10_a c9_a c8_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a done_a ready_a bias_en_core_a loop_rst_core_a ph_core_a range_core_a c15_b c14_b c13_b c12_b c11_b c10_b c9_b c8_b c7_b c6_b c5_b c4_b c3_b c2_b c1_b c0_b done_b ready_b bias_en_core_b loop_rst_core_b ph_core_b range_core_b] to_level
.model controller_pair d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/insigma_ctrl_pair.vvp"]

* macros
xmacro_a vdd vdig vss pin_a vrefhi_a vreflo_a vdump_a vret_a ph_core_a loop_rst_core_a bias_en_core_a range_core_a dec_buf_a insigma_macro
xmacro_b vdd vdig vss pin_b vrefhi_b vreflo_b vdump_b vret_b ph_core_b loop_rst_core_b bias_en_core_b range_core_b dec_buf_b insigma_macro

* count readouts in volts, 1 mV a count
bcount_a count_a vss v = 1m*(1*(v(c0_a)>0.9)+2*(v(c1_a)>0.9)+4*(v(c2_a)>0.9)+8*(v(c3_a)>0.9)+16*(v(c4_a)>0.9)+32*(v(c5_a)>0.9)+64*(v(c6_a)>0.9)+128*(v(c7_a)>0.9)+256*(v(c8_a)>0.9)+512*(v(c9_a)>0.9)+1024*(v(c10_a)>0.9)+2048*(v(c11_a)>0.9)+4096*(v(c12_a)>0.9)+8192*(v(c13_a)>0.9)+16384*(v(c14_a)>0.9)+32768*(v(c15_a)>0.9))
bcount_b count_b vss v = 1m*(1*(v(c0_b)>0.9)+2*(v(c1_b)>0.9)+4*(v(c2_b)>0.9)+8*(v(c3_b)>0.9)+16*(v(c4_b)>0.9)+32*(v(c5_b)>0.9)+64*(v(c6_b)>0.9)+128*(v(c7_b)>0.9)+256*(v(c8_b)>0.9)+512*(v(c9_b)>0.9)+1024*(v(c10_b)>0.9)+2048*(v(c11_b)>0.9)+4096*(v(c12_b)>0.9)+8192*(v(c13_b)>0.9)+16384*(v(c14_b)>0.9)+32768*(v(c15_b)>0.9))
.ends insigma_chip_pair
