* Insigma clocked comparator
.subckt cmp vdd vss vint vrefhi ph loop_rst take dec ib bias_en

* Power down
* Each bias gate is pulled to its off rail, so no device is left on a floating gate.
XMPE en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic size
XMNE en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic size
XMOFF1 ib en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls ib to vss
XMOFF2 pbias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls pbias to vdd
XMOFF3 ncas en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls ncas to vss
XMOFF4 cmfb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls cmfb to vdd

* bias from ib
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA diode, long for matching
XMN1 pbias ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of ib for the PMOS bias
XMP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide lvt diode keeps vdd - pbias small at ss_cold
XMP2 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter width, 1.25 uA
XMN2 ncas ncas vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long narrow diode, cascode gate above the sinks

* preamp input pair and tail
XMP3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA tail, lvt for headroom at 1.62 V
XMP4 fold1 vint tail tail sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt pair, 2.5 uA in weak inversion for gm
XMP5 fold2 vrefhi tail tail sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XMP4

* folding sinks and cascodes
XMN3 fold1 ib vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3.75 uA, leaves 1.25 uA for the cascode branch
XMN4 fold2 ib vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to XMN3
XMN5 out1 ncas fold1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short cascode, small drain capacitance
XMN6 out2 ncas fold2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMN5

* loads with resistive common-mode feedback
* The pair of resistors sets the differential gain (gm times R) and feeds the
* output common mode back to the load gates, so no separate CMFB amplifier is needed.
* R is kept short because the outputs' time constant sets how far a decision lags a
* ramping vint; with 1.2 MOhm it lagged by up to 4 mV in the loop.
XMP6 out1 cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA load, long for output resistance
XMP7 out2 cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMP6
XR1 out1 cmfb vss sky130_fd_pr__res_high_po w=0.35 l=150 $ about 150 kOhm, about 12 dB, so the preamp follows a ramping vint
XR2 out2 cmfb vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to XR1

* latch clock, held low by ph low or loop_rst high
XMI1 reset_n loop_rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMI2 reset_n loop_rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.2 to cut leakage at ff_hot
XMI3 clock_n ph gate1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum
XMI4 gate1 reset_n vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum
XMI5 clock_n ph vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.2 to cut leakage at ff_hot
XMI6 clock_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.2 to cut leakage at ff_hot
XMI7 clock clock_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch tail and four resets
XMI8 clock clock_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the latch tail and four resets

* regenerative latch
XML1 latch_tail clock vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked tail, wide for fast evaluation
XML2 drain1 out2 latch_tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt input, high overdrive at ss_cold
XML3 drain2 out1 latch_tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XML2
XML4 latch_hi latch_lo drain1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, half the input width
XML5 latch_lo latch_hi drain2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XML4
XML6 latch_hi latch_lo vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, L 0.2 to cut leakage
XML7 latch_lo latch_hi vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XML6

* latch reset to vdd
XML8 latch_hi clock vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum width
XML9 latch_lo clock vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum width
XML10 drain1 clock vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum width
XML11 drain2 clock vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum width

* latch output inverters, one identical load on each side
XMT1 set latch_hi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the latch
XMT2 set latch_hi vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum load on the latch
XMT3 clear latch_lo vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XMT1
XMT4 clear latch_lo vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to XMT2

* take driver
XMT5 take_n set vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ taper stage
XMT6 take_n set vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ taper stage
XMT7 take take_n vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives 30 fF and the switch drivers
XMT8 take take_n vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 30 fF and the switch drivers

* decision hold, NOR pair set by set and cleared by clear or loop_rst
XMS1 stack1 set vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series pair, wider
XMS2 hold_n hold stack1 vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series pair, wider
XMS3 hold_n set vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMS4 hold_n hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMS5 stack2 clear vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, wider
XMS6 stack3 loop_rst stack2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, wider
XMS7 hold hold_n stack3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, wider
XMS8 hold clear vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMS9 hold loop_rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMS10 hold hold_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* dec output
XMD1 dec hold_n vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives a buffer input
XMD2 dec hold_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives a buffer input

* wire load
C1 out1 vss 2f
C2 out2 vss 2f
C3 fold1 vss 2f
C4 fold2 vss 2f
C5 tail vss 2f
C6 cmfb vss 1f
C7 clock vss 3f
C8 latch_hi vss 1f
C9 latch_lo vss 1f
C10 hold vss 1f
C11 hold_n vss 1f
C12 take vss 3f
C15 set vss 1f
C16 clear vss 1f
C13 pbias vss 2f
C14 ncas vss 1f
.ends cmp
