* period_ref: two alternating reference capacitors that set the comparator threshold
.subckt period_ref iref vth phase settle rst vdd vss

* control
Xinv_phase phase vss vss vdd vdd phase_n sky130_fd_sc_hd__inv_1
Xinv_settle settle vss vss vdd vdd settle_n sky130_fd_sc_hd__inv_1
Xdis_a phase_n settle rst vss vss vdd vdd dis_a sky130_fd_sc_hd__a21o_1
Xdis_b phase settle rst vss vss vdd vdd dis_b sky130_fd_sc_hd__a21o_1

* reference current select
* phase toggles before settle rises, so a purely combinational select would hand I_ref to the
* capacitor about to be discharged for that interval. The select is therefore taken at the falling
* edge of settle and held for the whole period.
Xsel settle_n phase_n vss vss vdd vdd sel_a sel_b sky130_fd_sc_hd__dfxbp_1
* break before make, one gate delay. An overlap would connect the held threshold to the empty
* capacitor through both switches, while a gap only parks a few fC on iref until the new switch closes.
Xnor_a sel_b steer_b vss vss vdd vdd steer_a sky130_fd_sc_hd__nor2_1
Xnor_b sel_a steer_a vss vss vdd vdd steer_b sky130_fd_sc_hd__nor2_1

* switches
* minimum size for the mux and the steering, which carry no more than 1 uA
XMmux_a ca phase vth vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_b cb phase_n vth vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer_a ca steer_a iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer_b cb steer_b iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* R_on about 140 ohm: 1.3 pF from 0.7 V to 0.2 mV in about 1.5 ns
XMdis_a ca dis_a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMdis_b cb dis_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* wire estimates
Cw_a ca vss 5f
Cw_b cb vss 5f
Cw_vth vth vss 5f

* reference capacitors, 64 units each
* same 3 x 3 um unit as cap_array, top plate (c0) on the reference node. The bottom plates sit on vss,
* so their estimated 0.3 fF per unit loads nothing and is left out.

* capacitor A
XCA_0 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_1 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_2 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_3 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_4 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_5 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_6 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_7 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_8 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_9 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_10 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_11 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_12 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_13 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_14 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_15 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_16 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_17 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_18 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_19 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_20 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_21 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_22 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_23 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_24 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_25 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_26 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_27 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_28 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_29 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_30 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_31 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_32 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_33 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_34 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_35 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_36 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_37 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_38 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_39 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_40 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_41 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_42 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_43 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_44 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_45 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_46 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_47 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_48 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_49 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_50 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_51 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_52 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_53 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_54 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_55 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_56 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_57 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_58 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_59 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_60 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_61 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_62 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCA_63 ca vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* capacitor B
XCB_0 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_1 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_2 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_3 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_4 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_5 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_6 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_7 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_8 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_9 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_10 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_11 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_12 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_13 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_14 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_15 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_16 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_17 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_18 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_19 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_20 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_21 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_22 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_23 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_24 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_25 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_26 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_27 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_28 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_29 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_30 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_31 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_32 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_33 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_34 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_35 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_36 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_37 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_38 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_39 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_40 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_41 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_42 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_43 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_44 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_45 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_46 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_47 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_48 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_49 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_50 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_51 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_52 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_53 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_54 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_55 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_56 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_57 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_58 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_59 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_60 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_61 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_62 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB_63 cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends period_ref
