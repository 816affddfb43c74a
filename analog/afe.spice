* Insigma analog front end
.include analog/cbuf.spice
.subckt afe vdd vss pin vrefhi vreflo vdump vret ph loop_rst bias_en range_sel dec

* bias, its loop closed from x to sense
xbias vdd vss vreflo bias_en ib_cbuf ib_ref ib_integ ib_cmp ib_steer v2i_sense v2i_sense v2i

* reference charge buffer and Cref
xcbuf vdd vss vrefhi vreflo pin vdump ph take loop_rst ib_cbuf ib_ref bias_en range_sel cbuf

* second integrator
xinteg vdd vss pin vreflo vrefhi vint ib_integ loop_rst bias_en integ

* clocked comparator
xcmp vdd vss vint vrefhi ph loop_rst take dec ib_cmp bias_en cmp

* inner-loop steering
xsteer vdd vss vint vret ph take ib_steer loop_rst bias_en range_sel steer

* wire loads between blocks
cw_pin pin vss 150f
cw_vint vint vss 30f
cw_take take vss 40f
cw_ph ph vss 60f
cw_loop_rst loop_rst vss 40f
cw_range_sel range_sel vss 40f
cw_ib_cbuf ib_cbuf vss 20f
cw_ib_ref ib_ref vss 20f
cw_ib_integ ib_integ vss 20f
cw_ib_cmp ib_cmp vss 20f
cw_ib_steer ib_steer vss 20f
.ends afe
