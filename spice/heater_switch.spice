* heater_switch: low-side heater switch with its gate driver and heat sense
.subckt heater_switch in heat heat_on vdd vhv vss pgnd

* gate driver taper
* fan-out of 2 to 7 per stage into the 0.8 pF switch gate
XMd1p drive1 in vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd1n drive1 in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2p drive2 drive1 vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMd2n drive2 drive1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMd3p drive3 drive2 vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMd3n drive3 drive2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMd4p gate drive3 vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMd4n gate drive3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* switch
* 400 um gives R_on of 4.4 ohm at tt
XMsw heat gate pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

* heat sense
* Heat reaches the vdd domain through a native pass device with its gate on vdd, which follows heat
* to 0.3 or 0.4 V below vdd and then turns off. No gate sees the heat edges, so sensed stays within
* the rails. A thick nfet would stop near 0.6 V at 1.62 V, below the inverter threshold.
* minimum length, w=1 outruns the keeper 6 to 1 or more and lifts sensed to 1.2 V or more
XMpass heat vdd sensed vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak so the pass device overrides it, it only finishes the climb to vdd
* L=4 because its current reaches the heater pin through the pass device while heat crosses
* the inverter threshold. With vdd up and vhv ramping, L=1 put 11.6 uA into the heater at ff_hot.
XMkeep sensed sensed_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer to heat_on
XMb1p sensed_n sensed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb1n sensed_n sensed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter for the polarity
XMb2p heat_on_n sensed_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb2n heat_on_n sensed_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives a flip-flop clock pin and its wire in 0.1 ns
XMb3p heat_on heat_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3n heat_on heat_on_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
Cw_gate gate vss 20f
Cw_heat heat vss 20f
Cw_heat_on heat_on vss 5f
.ends heater_switch
