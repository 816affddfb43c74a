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
