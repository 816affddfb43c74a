* Reference charge buffer
.subckt cbuf vdd vss vrefhi vreflo pin vdump ph take loop_rst ib_cbuf ib_ref bias_en range_sel
Xgm vdd vss vrefhi vreflo pin top bot sel o1 ib_cbuf bias_en cbuf_gm
Xcore vdd vss o1 top bot pin vdump ph take loop_rst sel ib_ref bias_en range_sel refcore
.ends cbuf
