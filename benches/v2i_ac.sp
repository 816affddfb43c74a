* V2I loop gain and phase margin

* power the cell and set the reference
Vdd vdd 0 {vdd}
Vlo lo_src 0 0.35
Rlo lo_src vreflo 1k
Ven en_src 0 {vdd}
Ren en_src bias_en 1k

* load each output with a bias diode like the blocks' own
Xdut vdd 0 vreflo bias_en ib_cbuf ib_ref ib_integ ib_cmp ib_steer x sense v2i
XMl1 ib_cbuf ib_cbuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl2 ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeter ib_integ integ_load 0
XMl3 integ_load integ_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl4 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl5 ib_steer ib_steer 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* break the loop between the ports x and sense, closed at DC and open at AC
* The break lies outside the cell, so the bench runs the same on the extracted v2i, whose inner nodes are renumbered.
Lx x sense 1T
Cbreak sense drive 1T
Vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
save i(vmeter) x sense

* read the bias current with the loop closed
echo "v2i_ac: operating point"
op
let iref = i(vmeter)*1e6
echo "iref_ua = $&iref"

* loop gain from the amplifier input at sense round to the follower source at x
echo "v2i_ac: loop gain from 10 Hz to 1 GHz"
ac dec 40 10 1g
let loop = -v(x)/v(sense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_db find loop_db at=10
meas ac unity_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let pm = 180 + phase_deg
let ugf_mhz = unity_hz/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
