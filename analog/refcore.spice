* Reference capacitor and output stage
.subckt refcore vdd vss o1 top bot pin vdump ph take loop_rst sel ib bias_en range_sel

* Bias from the 5 uA input
XMN0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit diode, long for matching
XMN1 vbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two units into the load diode
XMP0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ load diode, one sixteenth of the pull-up

* Power down
* Each bias gate is pulled to its off rail, so no device is left on a floating gate.
XMPE en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic size
XMNE en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic size
XMPOFF vbp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ turns the pull-up off
XMNOFF1 ib en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clears the bias input
XMNOFF2 o1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ turns the driver off

* Output stage
XMLD bot vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58  $ about 220 uA class A pull-up, for the gm of the longer driver
XMDR bot o1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ L 0.2 for output resistance, since bot moves 0.4 V between phases
XRZ bot cz vss sky130_fd_pr__res_high_po w=0.35 l=7  $ 8 kOhm, places the zero near the second pole
XCC cz o1 sky130_fd_pr__cap_mim_m3_1 w=13 l=13  $ 0.35 pF Miller capacitor

* Reference capacitor, top plate first
* In range 1 only XCR1 serves the pin. The other three keep their top plates on vdump through S_set3,
* so Qref does not depend on the pin voltage, and all four units stay in one array on one bottom plate.
XCR1 top bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF, the range 1 unit, sensed by pair B
XCR2 top3 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF of the 4 pF
XCR3 top3 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF of the 4 pF
XCR4 top3 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF of the 4 pF

* Plate switches
* Each plate's switches scale with its capacitance, so in range 0 both plates settle with one time constant
* and the ramp drops the same voltage across S_pin and S_pin3.
XMSP pin gpin top vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ S_pin, NMOS only so that a 1.8 V pin draws no current
XMSP3 pin gpin3 top3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ S_pin3, three times S_pin
XMSS vdump gset top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ S_set, wide because its resistance adds a phase-1 pole
XMSS3 vdump gset3 top3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ S_set3, three times S_set
XMSR pin gpre vdump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ S_pre, 40 pF settles well within the wake hold

* Decouple the dump node
* The top plate's charge must close on chip at every restore and at S_set's turn-off. Through the
* source impedance of vdump it moved Qref by 8 fC at 1 kOhm and added a pole to the restore loop.
* The bottom plates are on vdump, so their substrate capacitance adds to the decoupling.
XCD1 vss vdump sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF of the 2 pF
XCD2 vss vdump sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF of the 2 pF, 1 pF left 0.8 fC at 100 Ohm

* Gate take with ph
XMPG1A idle take vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMPG1B idle ph vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMNG1A idle take g1s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMNG1B g1s ph vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMPI1 draw idle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMNI1 draw idle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum

* Break before make
XMPG2A g2s idle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum, sets the non-overlap
XMPG2B npin gset g2s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum, sets the non-overlap
XMNG2A npin idle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, sets the non-overlap
XMNG2B npin gset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, sets the non-overlap
XMPI2 npinb npin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMNI2 npinb npin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum
XMPI3 gpin npinb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the S_pin gate
XMNI3 gpin npinb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives the S_pin gate
XMPR1 gp3 range_sel vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ NOR for S_pin3, series pair at twice the width
XMPR2 gpin3 npinb gp3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ NOR for S_pin3, series pair at twice the width
XMNR1 gpin3 npinb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ NOR for S_pin3, three times XMNI3 for three times the load
XMNR2 gpin3 range_sel vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ holds S_pin3 open in range 1
XMPI4 sel npinb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the mux in cbuf_gm
XMNI4 sel npinb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives the mux in cbuf_gm
XMPG3A g3s draw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum, sets the non-overlap
XMPG3B g3t gpin g3s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum, sets the non-overlap
XMPG3C nset gpin3 g3t vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ S_set waits for S_pin3 too
XMNG3A nset draw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, sets the non-overlap
XMNG3B nset gpin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, sets the non-overlap
XMNG3C nset gpin3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, sets the non-overlap
XMPI5 nsetb nset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMNI5 nsetb nset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum
XMPI6 gset nsetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the S_set gate
XMNI6 gset nsetb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives the S_set gate
XMPS1 gset3 nsetb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ NAND for S_set3, three times XMPI6 for three times the load
XMPS2 gset3 range_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ holds S_set3 closed in range 1
XMNS1 gset3 nsetb gs3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ NAND for S_set3, series pair at twice the width, so S_set3 opens with S_set
XMNS2 gs3 range_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ NAND for S_set3, series pair at twice the width

* Range select
XMPRB range_b range_sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic size
XMNRB range_b range_sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic size

* Precharge driver
XMPI7 rstb loop_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMNI7 rstb loop_rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum
XMPI8 gpre rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMNI8 gpre rstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum
.ends refcore
