* Insigma inner-loop current steering
.subckt steer vdd vss vint vret ph take ib loop_rst bias_en range_sel

* Power down
* Each bias gate is pulled to its off rail, so no device is left on a floating gate.
XMPE en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic size
XMNE en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic size
XMOFF1 ib en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls ib to vss

* steering current, 0.72 of ib in range 0 and 0.18 in range 1
* The sink is four equal units, so the fraction beta of Qref stays the same when range 1 takes one Cref unit.
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA diode, long for matching
XMS1 sink ib vss vss sky130_fd_pr__nfet_01v8 W=0.9 L=4 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 0.9 uA unit, on in both ranges
XMS2 sink ib3 vss vss sky130_fd_pr__nfet_01v8 W=0.9 L=4 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 0.9 uA unit, range 0 only
XMS3 sink ib3 vss vss sky130_fd_pr__nfet_01v8 W=0.9 L=4 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 0.9 uA unit, range 0 only
XMS4 sink ib3 vss vss sky130_fd_pr__nfet_01v8 W=0.9 L=4 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 0.9 uA unit, range 0 only

* range select
* In range 1 the gates of three sink units are taken from ib and pulled to vss. In power-down ib3
* follows ib to vss in either range.
XMPRB range_b range_sel vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
XMNRB range_b range_sel vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMRP ib range_b ib3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the gate voltage, no current flows
XMRO ib3 range_sel vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns three units off in range 1

* steering switches
* The sink stays on in both states, so its drain only moves between node n and
* the dummy level and the current does not restart on every decision.
XMSN n steer_on sink vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low drop at 3.6 uA with 0.6 V source
XMSD vdd steer_off sink vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the n side to match its charge

* switch drive, take gated with ph
XMG1 steer_off take gate1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum
XMG2 gate1 ph vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum
XMG3 steer_off take vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.2 to cut leakage at ff_hot
XMG4 steer_off ph vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.2 to cut leakage at ff_hot
XMG5 steer_on steer_off vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one switch gate
XMG6 steer_on steer_off vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one switch gate

* node n clamp during loop_rst
XMR n loop_rst vret vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to keep off-state leakage low

* return resistor, about 130 kOhm
XR n vret vss sky130_fd_pr__res_high_po w=0.35 l=130 $ R with Cc in series with Cint gives about 2 T

* coupling capacitor, 8 pF in four units with the top plate on vint
XC1 vint n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF unit
XC2 vint n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF unit
XC3 vint n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF unit
XC4 vint n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF unit

* wire load
C1 n vss 20f
C2 vint vss 10f
C3 sink vss 2f
C4 steer_on vss 1f
C5 steer_off vss 1f
C6 ib vss 2f
C7 ib3 vss 2f
.ends steer
