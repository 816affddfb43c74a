* Gm integrator
.subckt integ vdd vss pin vreflo vrefhi vint ib loop_rst bias_en

* Power down
* Each bias gate is pulled to its off rail, so no device is left on a floating gate.
XMPE en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic size
XMNE en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic size
XMOFF1 ib en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls ib to vss
XMOFF2 pb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls pb to vdd
XMOFF3 pcas bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls pcas to vdd
XMOFF4 ncas en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls ncas to vss
XMOFF5 da bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls da to vdd

* terminate the bias input
XMib ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of the folding sinks, 5 uA

* derive the tail bias
XMnpb pb ib vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=16 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 1.25 uA, width trimmed for the narrow-channel shift
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter of a tail

* derive the PMOS cascode bias
XMnpc pcas ib vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=16 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 1.25 uA
XMpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, sets the drain voltage of the top mirror

* derive the NMOS cascode bias
XMpnc ncas pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.25 uA
XMncas ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, folding nodes near 0.25 V

* feed the pair from split tails
XMtaila sa pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA, large area for matching
XMtailb sb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMtaila

* sense pin against vreflo
* Each input sits in its own well tied to its source, which keeps the headroom at pin = 0.65 V and 1.62 V.
XMpin fa pin sa sa sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 120 um2, 1.4 mV sigma
XMref fb vreflo sb sb sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matched to XMpin

* degenerate the pair, Gm = 1/(Rdeg/2 + 1/gm)
XRdeg1 sa rdeg1 vss sky130_fd_pr__res_high_po w=0.35 l=18 $ three of 18 kOhm, about 55 kOhm in all
XRdeg2 rdeg1 rdeg2 vss sky130_fd_pr__res_high_po w=0.35 l=18 $ middle segment
XRdeg3 rdeg2 sb vss sky130_fd_pr__res_high_po w=0.35 l=18 $ last segment

* fold into the sinks
XMsinka1 fa ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two units per side, 10 uA
XMsinka2 fa ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ second unit
XMsinkb1 fb ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to side a
XMsinkb2 fb ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ second unit
XMcasa da ncas fa vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short, low Vdsat
XMcasb vint ncas fb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMcasa

* mirror side a onto the output
XMtopa ea da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt for headroom at ss, large area for matching
XMtopb eb da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matched to XMtopa
XMtopca da pcas ea vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same type as XMpcas so the bias tracks
XMtopcb vint pcas eb vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to XMtopca

* integrate onto Cint
XCint1 vint vss sky130_fd_pr__cap_mim_m3_1 w=40 l=50 $ two halves of 4 pF
XCint2 vint vss sky130_fd_pr__cap_mim_m3_1 w=40 l=50 $ second half

* hold vint at vrefhi during loop_rst
XMrstp rst_b loop_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XMrstn rst_b loop_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMholdn vint loop_rst vrefhi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, little charge and leakage
XMholdp vint rst_b vrefhi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, little charge and leakage

* add estimated wire loads
Cw1 sa vss 5f $ wire load
Cw2 sb vss 5f $ wire load
Cw3 fa vss 5f $ wire load
Cw4 fb vss 5f $ wire load
Cw5 da vss 10f $ wire load
Cw6 vint vss 10f $ wire load
.ends integ
