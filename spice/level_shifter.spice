* level_shifter: vdd to vhv level shifter, held off while vdd is low or missing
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

* vdd monitor bias
* eight 20 um loads in series, about 0.3 to 0.45 uA
XMc1 chain1 vss vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc2 chain2 vss chain1 vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc3 chain3 vss chain2 vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc4 chain4 vss chain3 vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc5 chain5 vss chain4 vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc6 chain6 vss chain5 vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc7 chain7 vss chain6 vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc8 ref vss chain7 vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica of the follower and rail stack at four times the width
XMrn ref ref replica_top vss sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMrp1 replica_mid replica_mid replica_top replica_top sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=4 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMrp2 vss vss replica_mid replica_mid sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=4 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* The rail and its reference are decoupled to vhv, not vss, so a fast vhv ramp lifts both
* before the chain has charged its own gates. Their diodes clamp the step.
XCref ref vhv sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* monitor rail
* follower at a quarter of the replica current, stiff enough for the detector's crowbar current
XMf vhv ref rail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two diodes set the rail at 1.9 to 2.7 V, 4 um long for the replica's current density
XMr1 rail_mid rail_mid rail rail sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2 vss vss rail_mid rail_mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 100 fF holds the rail within about 0.2 V while the detector switches
XCrail rail vhv sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* vdd detector
* An inverter on the rail with vdd as its input, so vdd itself needs no level shift. It trips
* between 1.0 and 1.35 V over the corners. It draws no current with vdd absent and at most
* 0.7 uA with vdd high.
* wide pull-up, so dropped rises within a few ns of vdd passing the trip point
XMdp dropped vdd rail rail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2 um long, sets the trip point against the pull-up
XMdn dropped vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two inverters square up the slow detector edge, the first with a low threshold
XMpp present dropped rail rail sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpn present dropped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqp dropped_buf present rail rail sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMqn dropped_buf present vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rail to vhv latch
* pull-downs see only the rail on their gates, so they outdrive the 4 um loads
XMhn1 present_hv dropped_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhn2 dropped_hv present vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhp1 dropped_hv present_hv vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhp2 present_hv dropped_hv vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 18 fF lifts dropped_hv with vhv, so the latch wakes in the vdd-low state before the rail is up
XCup dropped_hv vhv sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* The output gate takes vdd_low from present_hv through an inverter, because present_hv falls
* in about 1 ns while dropped_hv rises slowly through its 4 um load.
XMvp vdd_low present_hv vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvn vdd_low present_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
