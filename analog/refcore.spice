* Reference capacitor and output stage
.subckt refcore vdd vss o1 top bot pin vdump ph take loop_rst sel ib bias_en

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
XCR1 top bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF of the 4 pF
XCR2 top bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF of the 4 pF
XCR3 top bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF of the 4 pF
XCR4 top bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF of the 4 pF

* Plate switches
XMSP pin gpin top vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ S_pin, NMOS only so that a 1.8 V pin draws no current
XMSS vdump gset top vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ S_set, wide because its resistance adds a phase-1 pole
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
XMPI3 gpin npinb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the S_pin gate
XMNI3 gpin npinb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the S_pin gate
XMPI4 sel npinb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the mux in cbuf_gm
XMNI4 sel npinb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives the mux in cbuf_gm
XMPG3A g3s draw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum, sets the non-overlap
XMPG3B nset gpin g3s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum, sets the non-overlap
XMNG3A nset draw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, sets the non-overlap
XMNG3B nset gpin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, sets the non-overlap
XMPI5 nsetb nset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMNI5 nsetb nset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum
XMPI6 gset nsetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the S_set gate
XMNI6 gset nsetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the S_set gate

* Precharge driver
XMPI7 rstb loop_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMNI7 rstb loop_rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum
XMPI8 gpre rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMNI8 gpre rstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum
.ends refcore
