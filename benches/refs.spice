* Bench references with source impedance
.subckt bench_refs vss vrefhi vreflo vdump vret rref=1k rdump=100 rret=100
vrefhi_src refhi_src vss 0.75
rrefhi refhi_src vrefhi {rref}
vreflo_src reflo_src vss 0.35
rreflo reflo_src vreflo {rref}
vdump_src dump_src vss 0.35
rdump dump_src vdump {rdump}
vret_src ret_src vss 0.75
rret ret_src vret {rret}
.ends bench_refs

* Bench bias for the charge buffer
* The V2I gives vreflo over a kit resistor, so both outputs copy 0.35 V over res_high_po and track the resistor corner.
.subckt bench_buffer_bias vdd vss ib_cbuf ib_ref
vset set vss 0.35
xrset set sense vss sky130_fd_pr__res_high_po w=0.35 l=69.5
vsense sense vss 0
fcbuf vdd ib_cbuf vsense 1
fref vdd ib_ref vsense 1
.ends bench_buffer_bias
