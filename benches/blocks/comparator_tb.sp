* comparator block testbench

* supplies, the 1 mV/ns comparator on its own for the power figure
Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}

* control timing
* The threshold is integrated from 7 to 507 ns and then held, because phase stops after its
* second toggle. Every comparator stays in reset until 560 ns, so its first decision follows a
* whole offset store on the held threshold.
.param t_release=560n
Vphase phase_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 501.5n {vdd} 501.6n 0)
Vsettle settle_in 0 pwl(0 0 3n 0 3.1n {vdd} 7n {vdd} 7.1n 0 503n 0 503.1n {vdd} 507n {vdd} 507.1n 0)
Vref_rst ref_rst_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Vhold hold_in 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 0.1n} 0)
Xb_phase phase_in 0 0 vdd vdd phase sky130_fd_sc_hd__buf_2
Xb_settle settle_in 0 0 vdd vdd settle sky130_fd_sc_hd__buf_2
Xb_ref_rst ref_rst_in 0 0 vdd vdd ref_rst sky130_fd_sc_hd__buf_2
Xb_hold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
Xi_hold hold 0 0 vdd vdd run sky130_fd_sc_hd__inv_2

* bias and threshold of the corner
* Sources a and b each bias a main and an onset comparator, as in the core, and the I_ref of
* each sets the threshold of its pair on a period_ref. Source c serves the static trip point.
Vtrim_high trim_high 0 {vdd}
Vtrim_low trim_low 0 0
Vramp_a ramp_out_a 0 0.4
Vonset_a onset_out_a 0 0.4
Vramp_b ramp_out_b 0 0.4
Vonset_b onset_out_b 0 0.4
Xsrc_a ramp_out_a iref_a onset_out_a trim_low trim_low trim_low trim_low trim_low trim_high
+ ibias1 ibias4 vdd 0 ramp_source
Xsrc_b ramp_out_b iref_b onset_out_b trim_low trim_low trim_low trim_low trim_low trim_high
+ ibias2 ibias3 vdd 0 ramp_source
Vramp_c ramp_out_c 0 0.4
Vonset_c onset_out_c 0 0.4
Xsrc_c ramp_out_c iref_c onset_out_c trim_low trim_low trim_low trim_low trim_low trim_high
+ ibias5 ibias_spare vdd 0 ramp_source
Xref_a iref_a vth_a phase settle ref_rst vdd 0 period_ref
Xref_b iref_b vth_b phase settle ref_rst vdd 0 period_ref
Xref_c iref_c vth_c phase settle ref_rst vdd 0 period_ref

* ramps at 1, 1.5, 5 and 50 mV/ns
* The current stops at 0.9 V, above every corner's threshold plus 0.15 V. The 5 pF ramps stand
* for the main ramp near code 255, the 0.2 pF one for the onset replica.
Iramp1 0 ramp1 pwl(0 0 {t_release} 0 {t_release + 0.1n} 5u {t_release + 0.9 / 1e6} 5u
+ {t_release + 0.9 / 1e6 + 0.1n} 0)
Cramp1 ramp1 0 5p
XMr1 ramp1 rst1 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
Iramp2 0 ramp2 pwl(0 0 {t_release} 0 {t_release + 0.1n} 7.5u {t_release + 0.9 / 1.5e6} 7.5u
+ {t_release + 0.9 / 1.5e6 + 0.1n} 0)
Cramp2 ramp2 0 5p
XMr2 ramp2 rst2 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
Iramp3 0 ramp3 pwl(0 0 {t_release} 0 {t_release + 0.1n} 25u {t_release + 0.9 / 5e6} 25u
+ {t_release + 0.9 / 5e6 + 0.1n} 0)
Cramp3 ramp3 0 5p
XMr3 ramp3 rst3 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
Iramp4 0 ramp4 pwl(0 0 {t_release} 0 {t_release + 0.1n} 10u {t_release + 0.9 / 50e6} 10u
+ {t_release + 0.9 / 50e6 + 0.1n} 0)
Cramp4 ramp4 0 0.2p
XMr4 ramp4 rst4 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

* static trip point and the top of the input range
* A fifth comparator on its own threshold sees the input creep through vth_c at 0.05 mV/ns from
* 8 mV below it, then rise at 1 mV/ns to 0.15 V above it. The input follows the held threshold,
* kicks included, and the lag of the creep adds about 0.2 mV.
.param creep_start={t_release + 10n}
.param creep_end={creep_start + 320n}
Bcreep creep_src 0 v=v(vth_c) + min(0.05e6 * min(max(time - creep_start, 0), 320e-9)
+ + 1e6 * max(time - creep_end, 0) - 8m, 0.15)
Rcreep creep_src creep 1k
Ccreep creep 0 0.2p

* comparators, main and onset pairs on each threshold
Xdut1 ramp1 vth_a out1 ibias1 vdd1 0 rst1 comparator
Xdut4 ramp4 vth_a out4 ibias4 vdd 0 rst4 comparator
Xdut2 ramp2 vth_b out2 ibias2 vdd 0 rst2 comparator
Xdut3 ramp3 vth_b out3 ibias3 vdd 0 rst3 comparator
Xdut5 creep vth_c out5 ibias5 vdd 0 hold comparator

* crossing flags
* As in the pulse former, done clocks a flip-flop whose output resets the ramp, so every case
* ends a few ns after its own crossing whatever the corner's threshold.
Xff1 out1 vdd run 0 0 vdd vdd flag1 sky130_fd_sc_hd__dfrtp_1
Xff2 out2 vdd run 0 0 vdd vdd flag2 sky130_fd_sc_hd__dfrtp_1
Xff3 out3 vdd run 0 0 vdd vdd flag3 sky130_fd_sc_hd__dfrtp_1
Xff4 out4 vdd run 0 0 vdd vdd flag4 sky130_fd_sc_hd__dfrtp_1
Cw1 out1 0 5f
Cw2 out2 0 5f
Cw3 out3 0 5f
Cw4 out4 0 5f
Xff5 out5 vdd run 0 0 vdd vdd flag5 sky130_fd_sc_hd__dfrtp_1
Cw5 out5 0 5f
Xor1 hold flag1 0 0 vdd vdd rst1_in sky130_fd_sc_hd__or2_1
Xor2 hold flag2 0 0 vdd vdd rst2_in sky130_fd_sc_hd__or2_1
Xor3 hold flag3 0 0 vdd vdd rst3_in sky130_fd_sc_hd__or2_1
Xor4 hold flag4 0 0 vdd vdd rst4_in sky130_fd_sc_hd__or2_1
Xbr1 rst1_in 0 0 vdd vdd rst1 sky130_fd_sc_hd__buf_8
Xbr2 rst2_in 0 0 vdd vdd rst2 sky130_fd_sc_hd__buf_8
Xbr3 rst3_in 0 0 vdd vdd rst3 sky130_fd_sc_hd__buf_8
Xbr4 rst4_in 0 0 vdd vdd rst4 sky130_fd_sc_hd__buf_8

.control
set num_threads=1
save v(ramp1) v(ramp2) v(ramp3) v(ramp4) v(vth_a) v(vth_b) v(out1) v(out2) v(out3) v(out4)
+ v(rst1) v(rst4) i(Vdd1) v(vdd) v(creep) v(vth_c) v(out5)
let t_release = 560e-9
let t_stop = t_release + 0.9 / 1e6 + 20e-9
tran 20p $&t_stop 0 0.1n

* thresholds
meas tran vth_main find v(vth_a) at=$&t_release
meas tran vth_pair find v(vth_b) at=$&t_release
echo "vth_v = $&vth_main"

* delay from the threshold crossing to done at 0.9 V, at each slope
* done can come before the ramp reaches vth, and the reset then stops the ramp, so the crossing is
* extrapolated from the ramp at 80% and 95% of its run to done.
meas tran to1 when v(out1)=0.9 rise=1 from=$&t_release
meas tran to2 when v(out2)=0.9 rise=1 from=$&t_release
meas tran to3 when v(out3)=0.9 rise=1 from=$&t_release
meas tran to4 when v(out4)=0.9 rise=1 from=$&t_release
let t_early = t_release + 0.8 * (vecmin(to1) - t_release)
let t_late = t_release + 0.95 * (vecmin(to1) - t_release)
meas tran ra1 find v(ramp1) at=$&t_early
meas tran rb1 find v(ramp1) at=$&t_late
meas tran vb1 find v(vth_a) at=$&t_late
let tc1 = t_late + (vb1 - rb1) * (t_late - t_early) / (rb1 - ra1)
let t_early = t_release + 0.8 * (vecmin(to2) - t_release)
let t_late = t_release + 0.95 * (vecmin(to2) - t_release)
meas tran ra2 find v(ramp2) at=$&t_early
meas tran rb2 find v(ramp2) at=$&t_late
meas tran vb2 find v(vth_b) at=$&t_late
let tc2 = t_late + (vb2 - rb2) * (t_late - t_early) / (rb2 - ra2)
let t_early = t_release + 0.8 * (vecmin(to3) - t_release)
let t_late = t_release + 0.95 * (vecmin(to3) - t_release)
meas tran ra3 find v(ramp3) at=$&t_early
meas tran rb3 find v(ramp3) at=$&t_late
meas tran vb3 find v(vth_b) at=$&t_late
let tc3 = t_late + (vb3 - rb3) * (t_late - t_early) / (rb3 - ra3)
let t_early = t_release + 0.8 * (vecmin(to4) - t_release)
let t_late = t_release + 0.95 * (vecmin(to4) - t_release)
meas tran ra4 find v(ramp4) at=$&t_early
meas tran rb4 find v(ramp4) at=$&t_late
meas tran vb4 find v(vth_a) at=$&t_late
let tc4 = t_late + (vb4 - rb4) * (t_late - t_early) / (rb4 - ra4)
let delay_1mv_ns = (to1 - tc1) * 1e9
let delay_1p5mv_ns = (to2 - tc2) * 1e9
let delay_5mv_ns = (to3 - tc3) * 1e9
let delay_50mv_ns = (to4 - tc4) * 1e9
echo "delay_1mv_ns = $&delay_1mv_ns"
echo "delay_1p5mv_ns = $&delay_1p5mv_ns"
echo "delay_5mv_ns = $&delay_5mv_ns"
echo "delay_50mv_ns = $&delay_50mv_ns"

* static trip point less the threshold, and the delay at 1 mV/ns without it
meas tran to5 when v(out5)=0.9 rise=1 from=$&t_release
meas tran vc5 find v(creep) at=$&to5
meas tran vt5 find v(vth_c) at=$&to5
let offset_mv = (vc5 - vt5) * 1e3
let lag_1mv_ns = delay_1mv_ns - offset_mv
echo "offset_mv = $&offset_mv"
echo "lag_1mv_ns = $&lag_1mv_ns"

* done must stay high from 5 ns after the trip until the input has reached vth + 0.15 V
let t_top = t_release + 10e-9 + 320e-9 + 160e-9
let t_after = to5 + 5e-9
meas tran range_top_v min v(out5) from=$&t_after to=$&t_top
echo "range_top_v = $&range_top_v"

* supply current with the ramp below the threshold
let t_quiet_start = t_release + 20e-9
let t_quiet_end = tc1 - 20e-9
meas tran idd_avg avg i(Vdd1) from=$&t_quiet_start to=$&t_quiet_end
let power_uw = -idd_avg * v(vdd)[0] * 1e6
echo "power_uw = $&power_uw"

* kick on the 5 pF ramp and on the held threshold at 1 mV/ns
let ta = tc1 - 25e-9
let tb = tc1 - 5e-9
let te = to1
meas tran va find v(ramp1) at=$&ta
meas tran vb find v(ramp1) at=$&tb
meas tran ve find v(ramp1) at=$&te
meas tran wb find v(vth_a) at=$&tb
meas tran we find v(vth_a) at=$&te
let slope = (vb - va) / (tb - ta)
let kick_ramp_mv = (ve - vb - slope * (te - tb)) * 1e3
let kick_vth_mv = (we - wb) * 1e3
echo "kick_ramp_mv = $&kick_ramp_mv"
echo "kick_vth_mv = $&kick_vth_mv"

* recovery from the ramp reset to done low
meas tran tr1 when v(rst1)=0.9 rise=1 from=$&t_release
meas tran tl1 when v(out1)=0.9 fall=1 from=$&t_release
meas tran tr4 when v(rst4)=0.9 rise=1 from=$&t_release
meas tran tl4 when v(out4)=0.9 fall=1 from=$&t_release
let recover_1mv_ns = (tl1 - tr1) * 1e9
let recover_50mv_ns = (tl4 - tr4) * 1e9
echo "recover_1mv_ns = $&recover_1mv_ns"
echo "recover_50mv_ns = $&recover_50mv_ns"
.endc
.end
