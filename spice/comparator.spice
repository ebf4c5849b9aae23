* ramp comparator, pfet_01v8_lvt pair, second stage and output inverter

.subckt comparator inp inn out ibias vdd vss

* bias and tail
* lvt diode keeps ibias near vdd - 0.45 V, so the 5 uA sink has headroom
XMPB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2x diode, 10 uA tail, L 1 for output resistance
XMPT tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* input pair
* The ramp goes on the diode side of the mirror, whose drain barely moves, so the
* pair kicks the high-impedance ramp node by far less than a millivolt.
* narrow pair raises Vsg to 0.48 V at 5 uA, keeping it saturated over the mirror Vgs
XM1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 out1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small mirror keeps out1 near 10 fF, L 0.3 matches the second stage
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4 out1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* second stage
* 2x diode, 10 uA, drawn only between the crossing and the ramp reset
XMP2 out2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* two mirror units carry 10 uA at the mirror Vgs, for a balanced second stage
XMN2 out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16

* output inverter
* minimum inverter, drives one flip-flop clock pin and wire
XMP3 out out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3 out out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
