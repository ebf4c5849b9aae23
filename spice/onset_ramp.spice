* onset_ramp: replica ramp that times the pulse onset as a fixed share of the period
.subckt onset_ramp ionset onset_rst vss

* A copy of I_ref charges this node from the ramp release, so it reaches vth after
* (C_onset / C_ref) * T, the same law as the main ramp's code-0 delay p * T / 512. One unit,
* with the comparator gate and the switch drain, keeps the onset a few ns ahead of the main
* ramp's code-0 crossing at every corner, so code 0 still gives a whole pulse.
XC0 ionset vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* reset from settle to the release, and again from the onset to the next settle
XMrst ionset onset_rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends onset_ramp
