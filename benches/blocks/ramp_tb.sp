* ramp block bench: ramp_source, cap_array and period_ref at codes 0, 128 and 255
Vdd vdd 0 {vdd}
Vss vss 0 0

* timing: clock edges at 0, 500, 1000 and 1500 ns
* phase toggles 1.5 ns after the edge, settle is high from 3 to 7 ns, the ramp is released at 7 ns
* and reset again at 490 ns in place of the comparator
Vphase phase_in 0 pulse(0 {vdd} 1.5n 0.1n 0.1n 499.9n 1000n)
Vsettle settle_in 0 pulse(0 {vdd} 3n 0.1n 0.1n 3.9n 500n)
Vrr rr_in 0 pulse({vdd} 0 7n 0.1n 0.1n 482.9n 500n)
Vrst rst_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* code 0 in the second period, 128 in the third, 255 in the fourth
Vhi code_hi 0 pwl(0 0 1000.5n 0 1000.6n {vdd})
Vlo code_lo 0 pwl(0 0 1500.5n 0 1500.6n {vdd})

* trim 16
Vtrim_hi trim_hi 0 {vdd}
Vtrim_lo trim_lo 0 0

* kit buffers
Xb_phase phase_in vss vss vdd vdd phase sky130_fd_sc_hd__buf_2
Xb_settle settle_in vss vss vdd vdd settle sky130_fd_sc_hd__buf_2
Xb_rr rr_in vss vss vdd vdd rr sky130_fd_sc_hd__buf_2
Xb_rst rst_in vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
Xb_en0 code_lo vss vss vdd vdd en0 sky130_fd_sc_hd__buf_2
Xb_en1 code_lo vss vss vdd vdd en1 sky130_fd_sc_hd__buf_2
Xb_en2 code_lo vss vss vdd vdd en2 sky130_fd_sc_hd__buf_2
Xb_en3 code_lo vss vss vdd vdd en3 sky130_fd_sc_hd__buf_2
Xb_en4 code_lo vss vss vdd vdd en4 sky130_fd_sc_hd__buf_2
Xb_en5 code_lo vss vss vdd vdd en5 sky130_fd_sc_hd__buf_2
Xb_en6 code_lo vss vss vdd vdd en6 sky130_fd_sc_hd__buf_2
Xb_en7 code_hi vss vss vdd vdd en7 sky130_fd_sc_hd__buf_2
Xb_t0 trim_lo vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
Xb_t1 trim_lo vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
Xb_t2 trim_lo vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
Xb_t3 trim_lo vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
Xb_t4 trim_hi vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
Xb_run trim_lo vss vss vdd vdd run sky130_fd_sc_hd__buf_2
Xb_one trim_hi vss vss vdd vdd one sky130_fd_sc_hd__buf_2
Xb_zero trim_lo vss vss vdd vdd zero sky130_fd_sc_hd__buf_2

* blocks under test, comparator bias node held near its diode level
Xsrc ramp iref onset_hold rr t0 t1 t2 t3 t4 ibias ibias vdd vss ramp_source
Xarr ramp rr en0 en1 en2 en3 en4 en5 en6 en7 vss cap_array
Xref iref vth phase settle rst vdd vss period_ref
Vibias ibias 0 1.0
Vonset_hold onset_hold 0 0.4

* current probes at trim 0, 15, 16 and 31, outputs held at 0.4 V
Vout_ramp outr 0 0.4
Vout_ref outf 0 0.4
Vout_r0 out0 0 0.4
Vout_r15 out15 0 0.4
Vout_r31 out31 0 0.4
Xm16 outr outf onset_hold run zero zero zero zero one ibias ibias vdd vss ramp_source
Xm0 out0 nc0 onset_hold run zero zero zero zero zero ibias ibias vdd vss ramp_source
Xm15 out15 nc15 onset_hold run one one one one zero ibias ibias vdd vss ramp_source
Xm31 out31 nc31 onset_hold run one one one one one ibias ibias vdd vss ramp_source
Cnc0 nc0 0 1p
Cnc15 nc15 0 1p
Cnc31 nc31 0 1p

.control
set num_threads=1
save v(ramp) v(vth) v(rr) v(vdd) i(Vout_ramp) i(Vout_ref) i(Vout_r0) i(Vout_r15) i(Vout_r31) v(xref.ca) v(xref.cb) v(iref)
tran 0.5n 1800n
let half = v(vdd)[0]/2
meas tran trel2 when v(rr)=$&half fall=2
meas tran trel3 when v(rr)=$&half fall=3
meas tran trel4 when v(rr)=$&half fall=4
meas tran tx2 when v(ramp)=v(vth) rise=1 td=505n
meas tran tx3 when v(ramp)=v(vth) rise=1 td=1005n
meas tran tx4 when v(ramp)=v(vth) rise=1 td=1505n
meas tran vth_first find v(vth) at=600n
meas tran vth_start find v(vth) at=1010n
meas tran vth_end find v(vth) at=1500n
meas tran vth3 find v(vth) at=1100n
meas tran vth4 find v(vth) at=1600n
meas tran ir16 find i(Vout_ramp) at=400n
meas tran if16 find i(Vout_ref) at=400n
meas tran ir0 find i(Vout_r0) at=400n
meas tran ir15 find i(Vout_r15) at=400n
meas tran ir31 find i(Vout_r31) at=400n
let d0 = (tx2-trel2)*1e9
let d128 = (tx3-trel3)*1e9
let d255 = (tx4-trel4)*1e9
let p = d0/(d255-d0)*255
let droop = 100*(vth_start-vth_end)/vth_start
let share = 100*(vth3-vth_first)/vth3
let spread = 100*(vth4-vth3)/vth3
let iramp = ir16*1e6
let iref = if16*1e6
let i0 = ir0*1e6
let i15 = ir15*1e6
let i31 = ir31*1e6
let ratio = ir16/if16
let lsb = (ir31-ir0)/31
let step_first = 100*lsb/(ir0+lsb)
let step_mid = 100*(1-ir15/ir16)
let step_last = 100*lsb/ir31
let mid_error = 100*((d128-d0)/(d255-d0)*255/128-1)
echo "vth_v = $&vth3"
echo "vth_next_v = $&vth4"
echo "vth_spread_pct = $&spread"
echo "vth_first_v = $&vth_first"
echo "first_share_pct = $&share"
echo "droop_pct = $&droop"
echo "d0_ns = $&d0"
echo "d128_ns = $&d128"
echo "d255_ns = $&d255"
echo "p_units = $&p"
echo "mid_error_pct = $&mid_error"
echo "iramp_ua = $&iramp"
echo "iref_ua = $&iref"
echo "ratio16 = $&ratio"
echo "iramp0_ua = $&i0"
echo "iramp15_ua = $&i15"
echo "iramp31_ua = $&i31"
echo "step_first_pct = $&step_first"
echo "step_mid_pct = $&step_mid"
echo "step_last_pct = $&step_last"
.endc
.end
