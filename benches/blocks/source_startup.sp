* ramp_source start-up from a vdd ramp
.param t_on=200n rise=500n t_end=30u
.csparam vdd_level={vdd} t_end={t_end}

* Gear integration, because the trapezoidal rule left a ringing of about 1% on I_ref for several
* us after the cascode sources swing at power-up. Both agree at reltol=1e-5 and a 0.5 ns step.
.options method=gear

* supply through its source resistance
Vsupply supply 0 pwl(0 0 {t_on} 0 {t_on + rise} {vdd})
Rsupply supply vdd 10
Vss vss 0 0

* logic drive on vdd, trim 16 and ramp_rst low
Xb_rst vss vss vss vdd vdd rr sky130_fd_sc_hd__buf_2
Xb_t0 vss vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
Xb_t1 vss vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
Xb_t2 vss vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
Xb_t3 vss vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
Xb_t4 vdd vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2

* outputs held at the typical threshold, rising with vdd
Vramp iramp 0 pwl(0 0 {t_on} 0 {t_on + rise} 0.4)
Vref iref 0 pwl(0 0 {t_on} 0 {t_on + rise} 0.4)
Vonset ionset 0 pwl(0 0 {t_on} 0 {t_on + rise} 0.4)

* comparator bias loads
* each comparator's lvt diode and the gates of its tail and second stage
XMbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail vss ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMstage vss ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbias_onset ibias_onset ibias_onset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_onset vss ibias_onset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMstage_onset vss ibias_onset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xsource iramp iref ionset rr t0 t1 t2 t3 t4 ibias ibias_onset vdd vss ramp_source

.control
set num_threads=1
save v(vdd) i(Vramp) i(Vref) v(xsource.pbias)
save @m.xsource.xmkick.msky130_fd_pr__nfet_01v8[id] @m.xsource.xmkick.msky130_fd_pr__nfet_01v8[ibd]
tran 2n $&t_end

* settled when both currents stay within 1% of their final values
let points = length(time)
let ramp_final = i(Vramp)[points - 1]
let ref_final = i(Vref)[points - 1]
let ramp_error = abs(i(Vramp) / ramp_final - 1)
let ref_error = abs(i(Vref) / ref_final - 1)
let vdd_high = 0.9 * vdd_level
meas tran vdd_up when v(vdd)=$&vdd_high rise=1
meas tran ramp_settled when ramp_error=0.01 cross=last
meas tran ref_settled when ref_error=0.01 cross=last
let startup_us = 1e6 * (ramp_settled - vdd_up)
if ref_settled gt ramp_settled
  let startup_us = 1e6 * (ref_settled - vdd_up)
end
let ramp_90 = 0.9 * ramp_final
meas tran ramp_90_at when i(Vramp)=$&ramp_90 cross=last
let ramp_90_us = 1e6 * (ramp_90_at - vdd_up)
let iramp_ua = 1e6 * ramp_final
let iref_ua = 1e6 * ref_final
let ratio_pct = 100 * ramp_final / ref_final / 8

* what the start-up pull-down still takes from pbias, channel and drain junction
let kick_channel = @m.xsource.xmkick.msky130_fd_pr__nfet_01v8[id]
let kick_junction = @m.xsource.xmkick.msky130_fd_pr__nfet_01v8[ibd]
let kick_leak_pct = 100 * (abs(kick_channel[points - 1]) + abs(kick_junction[points - 1])) / ref_final
echo "startup_us = $&startup_us"
echo "ramp_90_us = $&ramp_90_us"
echo "iramp_ua = $&iramp_ua"
echo "iref_ua = $&iref_ua"
echo "ratio_pct = $&ratio_pct"
echo "kick_leak_pct = $&kick_leak_pct"
.endc
.end
