* comparator block testbench

.param vth=0.4
.param vdd_half={vdd/2}

* supplies
Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}

* threshold held on a reference capacitor
Vth vth_src 0 {vth}
Rth1 vth_src vth1 1Meg
Cth1 vth1 0 1.28p
Rth2 vth_src vth2 1Meg
Cth2 vth2 0 1.28p
Rth3 vth_src vth3 1Meg
Cth3 vth3 0 1.28p
Rth4 vth_src vth4 1Meg
Cth4 vth4 0 1.28p

* ramp reset, released at 10 ns and asserted again late in each case
Vrst1 rst1_in 0 PWL(0 1.8 10n 1.8 10.5n 0 {10n+(vth+0.15)/1e6+20n} 0 {10.5n+(vth+0.15)/1e6+20n} 1.8)
Vrst2 rst2_in 0 PWL(0 1.8 10n 1.8 10.5n 0 {10n+(vth+0.15)/1.5e6+20n} 0 {10.5n+(vth+0.15)/1.5e6+20n} 1.8)
Vrst3 rst3_in 0 PWL(0 1.8 10n 1.8 10.5n 0 {10n+(vth+0.15)/5e6+20n} 0 {10.5n+(vth+0.15)/5e6+20n} 1.8)
Vrst4 rst4_in 0 PWL(0 1.8 10n 1.8 10.5n 0 {10n+(vth+0.15)/50e6+20n} 0 {10.5n+(vth+0.15)/50e6+20n} 1.8)
Xbr1 rst1_in 0 0 vdd vdd rst1 sky130_fd_sc_hd__buf_8
Xbr2 rst2_in 0 0 vdd vdd rst2 sky130_fd_sc_hd__buf_8
Xbr3 rst3_in 0 0 vdd vdd rst3 sky130_fd_sc_hd__buf_8
Xbr4 rst4_in 0 0 vdd vdd rst4 sky130_fd_sc_hd__buf_8

* ramps at 1, 1.5, 5 and 50 mV/ns, current stopped at vth + 0.15 V
Iramp1 0 ramp1 PWL(0 0 10n 0 10.1n 5u {10n+(vth+0.15)/1e6} 5u {10.1n+(vth+0.15)/1e6} 0)
Cramp1 ramp1 0 5p
XMr1 ramp1 rst1 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
Iramp2 0 ramp2 PWL(0 0 10n 0 10.1n 7.5u {10n+(vth+0.15)/1.5e6} 7.5u {10.1n+(vth+0.15)/1.5e6} 0)
Cramp2 ramp2 0 5p
XMr2 ramp2 rst2 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
Iramp3 0 ramp3 PWL(0 0 10n 0 10.1n 25u {10n+(vth+0.15)/5e6} 25u {10.1n+(vth+0.15)/5e6} 0)
Cramp3 ramp3 0 5p
XMr3 ramp3 rst3 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
Iramp4 0 ramp4 PWL(0 0 10n 0 10.1n 10u {10n+(vth+0.15)/50e6} 10u {10.1n+(vth+0.15)/50e6} 0)
Cramp4 ramp4 0 0.2p
XMr4 ramp4 rst4 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

* comparators, each with its own bias sink
Ibias1 ibias1 0 5u
Ibias2 ibias2 0 5u
Ibias3 ibias3 0 5u
Ibias4 ibias4 0 5u
Xdut1 ramp1 vth1 out1 ibias1 vdd1 0 rst1 comparator
Xdut2 ramp2 vth2 out2 ibias2 vdd 0 rst2 comparator
Xdut3 ramp3 vth3 out3 ibias3 vdd 0 rst3 comparator
Xdut4 ramp4 vth4 out4 ibias4 vdd 0 rst4 comparator

* flip-flop clock pin and wire on each output
Xff1 out1 vdd vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
Xff2 out2 vdd vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
Xff3 out3 vdd vdd 0 0 vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
Xff4 out4 vdd vdd 0 0 vdd vdd q4 sky130_fd_sc_hd__dfrtp_1
Cw1 out1 0 5f
Cw2 out2 0 5f
Cw3 out3 0 5f
Cw4 out4 0 5f

.control
set num_threads=1
save v(ramp1) v(ramp2) v(ramp3) v(ramp4) v(vth1) v(vth2) v(vth3) v(vth4) v(out1) v(out2) v(out3) v(out4) i(Vdd1) v(vdd)
tran 20p 900n 0 0.1n

let half = v(vdd)[0] / 2

* delays at each slope
meas tran tc1 when v(ramp1)=v(vth1) rise=1
meas tran to1 when v(out1)=$&half rise=1
meas tran tc2 when v(ramp2)=v(vth2) rise=1
meas tran to2 when v(out2)=$&half rise=1
meas tran tc3 when v(ramp3)=v(vth3) rise=1
meas tran to3 when v(out3)=$&half rise=1
meas tran tc4 when v(ramp4)=v(vth4) rise=1
meas tran to4 when v(out4)=$&half rise=1
let delay_1mv_ns = (to1 - tc1) * 1e9
let delay_1p5mv_ns = (to2 - tc2) * 1e9
let delay_5mv_ns = (to3 - tc3) * 1e9
let delay_50mv_ns = (to4 - tc4) * 1e9
echo "delay_1mv_ns = $&delay_1mv_ns"
echo "delay_1p5mv_ns = $&delay_1p5mv_ns"
echo "delay_5mv_ns = $&delay_5mv_ns"
echo "delay_50mv_ns = $&delay_50mv_ns"

* idle supply current, ramp below the threshold
let tq = tc1 - 20n
meas tran idd_avg avg i(Vdd1) from=50n to=$&tq
let power_uw = -idd_avg * v(vdd)[0] * 1e6
echo "power_uw = $&power_uw"

* kick on the 5 pF ramp and on the reference capacitor at 1 mV/ns
let ta = tc1 - 25n
let tb = tc1 - 5n
let te = to1 + 3n
meas tran va find v(ramp1) at=$&ta
meas tran vb find v(ramp1) at=$&tb
meas tran ve find v(ramp1) at=$&te
meas tran wb find v(vth1) at=$&tb
meas tran we find v(vth1) at=$&te
let slope = (vb - va) / (tb - ta)
let kick_ramp_mv = (ve - vb - slope * (te - tb)) * 1e3
let kick_vth_mv = (we - wb) * 1e3
echo "kick_ramp_mv = $&kick_ramp_mv"
echo "kick_vth_mv = $&kick_vth_mv"

* recovery after the ramp reset
meas tran tz1 when v(ramp1)=0.01 fall=1
meas tran tl1 when v(out1)=$&half fall=1
meas tran tz4 when v(ramp4)=0.01 fall=1
meas tran tl4 when v(out4)=$&half fall=1
let recover_1mv_ns = (tl1 - tz1) * 1e9
let recover_50mv_ns = (tl4 - tz4) * 1e9
echo "recover_1mv_ns = $&recover_1mv_ns"
echo "recover_50mv_ns = $&recover_50mv_ns"
.endc
.end
