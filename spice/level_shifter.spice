* level_shifter: vdd to vhv level shifter, held off while vdd is missing
.subckt level_shifter in out vdd vhv vss

* input inverter
* minimum thin-oxide inverter, it only drives one thick gate
XMinp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cross-coupled pair
* pull-downs see only vdd on the gate, so they outdrive the loads at sf, -20 C, 1.62 V and 5.5 V
XMn1 on_n in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn2 on inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* weak loads, long for the pull-down ratio
XMp1 on_n on vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 on on_n vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vdd monitor
* eight 20 um loads in series limit the pull-up to about 0.5 uA
XMc1 chain1 vss vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc2 chain2 vss chain1 vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc3 chain3 vss chain2 vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc4 chain4 vss chain3 vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc5 chain5 vss chain4 vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc6 chain6 vss chain5 vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc7 chain7 vss chain6 vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc8 missing vss chain7 vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The chain charges its own gate capacitance in about 1 us. This 18 fF cap lifts the node with a fast vhv ramp
* while vdd is absent, and it is kept small because it also slows the trip when vdd is lost.
XCup missing vhv sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* sinks the chain current from vdd = 0.9 V up (1.0 V at ss, -20 C)
XMdet missing vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* threshold near 1.2 V, so the slowly rising node trips early
XMg1p vdd_good missing vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg1n vdd_good missing vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter
XMg2p vdd_low vdd_good vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg2n vdd_low vdd_good vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output gate
* minimum inverter on the latch node
XMi1p on_inv on vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n on_inv on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR: out high only while the latch says on and vdd is present, series pull-ups doubled
XMo1p out_mid on_inv vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo2p out vdd_low out_mid vhv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo1n out on_inv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo2n out vdd_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire estimate
Cw_out out vss 5f
.ends level_shifter
