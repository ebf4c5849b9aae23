* ramp_source currents, trim steps and output compliance
Vdd vdd 0 {vdd}
Vss vss 0 0

* logic drive
* trim 16 to start with, changed by alterparam
.param tb0=0 tb1=0 tb2=0 tb3=0 tb4=1
Vrr rr_in 0 0
Vt0 t0_in 0 {tb0*vdd}
Vt1 t1_in 0 {tb1*vdd}
Vt2 t2_in 0 {tb2*vdd}
Vt3 t3_in 0 {tb3*vdd}
Vt4 t4_in 0 {tb4*vdd}
Xbrr rr_in vss vss vdd vdd rr sky130_fd_sc_hd__buf_2
Xbt0 t0_in vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
Xbt1 t1_in vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
Xbt2 t2_in vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
Xbt3 t3_in vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
Xbt4 t4_in vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2

* outputs held by sources
Vramp ramp 0 0.4
Vref ref 0 0.4
Vib ib 0 1.0
Vonset onset 0 0.4
Vib_onset ib_onset 0 1.0

Xsrc ramp ref onset rr t0 t1 t2 t3 t4 ib ib_onset vdd vss ramp_source

.control
set num_threads=1
op
let i16 = i(Vramp)*1e6
let r16 = i(Vref)*1e6
let ib = -i(Vib)*1e6
let idd = -i(Vdd)*1e6
let pw = idd*v(vdd)
let ratio = i16/r16
echo "iramp16_ua = $&i16"
echo "iref_ua = $&r16"
echo "ibias_ua = $&ib"
echo "supply_ua = $&idd"
echo "supply_uw = $&pw"
echo "ratio16 = $&ratio"
set si16 = $&i16
print v(xsrc.sb) v(xsrc.sr) v(xsrc.sd) v(xsrc.pcasc) v(xsrc.pbias) v(xsrc.nbias) v(xsrc.isum) v(xsrc.st4) v(xsrc.trim_n4) v(t4) v(xsrc.ramp_rst_n)

alterparam tb4=0
reset
op
let i0 = i(Vramp)*1e6
echo "iramp0_ua = $&i0"
set si0 = $&i0

alterparam tb0=1
alterparam tb1=1
alterparam tb2=1
alterparam tb3=1
reset
op
let i15 = i(Vramp)*1e6
echo "iramp15_ua = $&i15"
set si15 = $&i15

alterparam tb4=1
reset
op
let i31 = i(Vramp)*1e6
echo "iramp31_ua = $&i31"
let lsb = (i31-$si0)/31
let s0 = 100*lsb/($si0+lsb)
let smid = 100*(1-$si15/$si16)
let s31 = 100*lsb/i31
echo "step_first_pct = $&s0"
echo "step_mid_pct = $&smid"
echo "step_last_pct = $&s31"

alterparam tb0=0
alterparam tb1=0
alterparam tb2=0
alterparam tb3=0
reset
dc Vramp 0 0.9 0.01
let ir = i(Vramp)
let cr = 100*(vecmax(ir)-vecmin(ir))/vecmax(ir)
echo "iramp_compliance_pct = $&cr"
print ir[0] ir[10] ir[30] ir[50] ir[70] ir[80] ir[90] v(xsrc.isum)[90]
dc Vref 0 0.8 0.01
let ic = i(Vref)
let cf = 100*(vecmax(ic)-vecmin(ic))/vecmax(ic)
echo "iref_compliance_pct = $&cf"
.endc
.end
