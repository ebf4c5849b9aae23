* ramp comparator, offset stored on a capacitor while the ramp is reset

.subckt comparator inp inn out ibias vdd vss ramp_rst

* bias and tail
* lvt diode keeps ibias near vdd - 0.45 V, so the 5 uA sink has headroom
XMPB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2x diode, 10 uA tail, L 1 for output resistance
XMPT tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* input pair
* Small for speed and a light ramp load, because its offset is stored away. Standard Vt keeps
* the pair saturated over the mirror at the lowest threshold.
XM1 d1 gate tail tail sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 out1 inn tail tail sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror and offset store
* M3 is two units and M4 one, so the hold device sinks the other 2.5 uA at balance.
* While ramp_rst is high the pair sees the threshold on both gates and the hold device is a
* diode, so its gate stores whatever current cancels the offset of the pair and the mirror.
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XM4 out1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold out1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSzero out1 zero hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 50 fF, so the switch charge moves the stored current by well under 1%
XChold hold vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* input select
* The ramp gate is parked on the threshold during the reset, which puts the pair at its working
* common mode. The break-before-make order keeps the threshold capacitor off the ramp.
XSramp gate sense inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSpark gate park inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
* one unit at the density of the hold device, so out2 trips where out1 sat during the reset
XMP2 out2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 out2 out1 source2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* open during the reset, so out2 stays high and done low while out1 sits at the trip point
XSn2 source2 sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverters
* three stages square up the slow fall of out2, the last drives one flip-flop clock pin and wire
XMP3 out3 out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3 out3 out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 out4 out3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 out4 out3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 out out4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5 out out4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset phases
* The store opens first, then the gate leaves the threshold, then it joins the ramp.
Xbuf_early ramp_rst vss vss vdd vdd early sky130_fd_sc_hd__buf_1
Xbuf_park early vss vss vdd vdd park sky130_fd_sc_hd__buf_1
Xnor_sense early park vss vss vdd vdd sense sky130_fd_sc_hd__nor2_1
* The store closes only about 8 ns into a reset, so a reset pulse of a few ns (settle alone)
* leaves the stored offset alone, and out1 is back near balance first.
* about 125 kohm and 100 fF
XRdelay early slow vss sky130_fd_pr__res_high_po w=0.35 l=128
XCdelay slow vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* cleared as soon as ramp_rst falls, since a release can be shorter than 1 ns
Xinv_clear early vss vss vdd vdd clear sky130_fd_sc_hd__inv_1
XMclear slow clear vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xand_zero early slow vss vss vdd vdd zero sky130_fd_sc_hd__and2_1

.ends
