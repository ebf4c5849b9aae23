* ramp reset and reference discharge times
Vdd vdd 0 {vdd}
Vss vss 0 0

* ramp at code 255 from 1.4 V, reference capacitor B from 0.7 V
Vrr rr_in 0 pulse(0 {vdd} 2n 0.1n 0.1n 20n 100n)
Vsettle settle_in 0 pulse(0 {vdd} 2n 0.1n 0.1n 20n 100n)
Vone one_in 0 {vdd}
Vzero zero_in 0 0
Xb_rr rr_in vss vss vdd vdd rr sky130_fd_sc_hd__buf_2
Xb_settle settle_in vss vss vdd vdd settle sky130_fd_sc_hd__buf_2
Xb_one one_in vss vss vdd vdd one sky130_fd_sc_hd__buf_2
Xb_zero zero_in vss vss vdd vdd zero sky130_fd_sc_hd__buf_2

Xarr ramp rr one one one one one one one one vss cap_array
Xref iref vth one settle zero vdd vss period_ref
Iref vdd iref 1u
.ic v(ramp)=1.4 v(xref.cb)=0.7 v(xref.ca)=0.39 v(vth)=0.39

.control
set num_threads=1
save v(ramp) v(rr) v(settle) v(xref.cb) v(vdd)
tran 0.01n 12n uic
let half = v(vdd)[0]/2
meas tran t_rr when v(rr)=$&half rise=1
meas tran t_settle when v(settle)=$&half rise=1
meas tran t_ramp when v(ramp)=1m fall=1
meas tran t_ref when v(xref.cb)=0.2m fall=1
let ramp_reset = (t_ramp-t_rr)*1e9
let ref_discharge = (t_ref-t_settle)*1e9
echo "ramp_reset_ns = $&ramp_reset"
echo "ref_discharge_ns = $&ref_discharge"
.endc
.end
