* model bench, output: pulse former paths and the heater edges through the level shifter and switch

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param period=100n first_edge=20n t_onset=16n t_done=60n
.csparam period={period} first_edge={first_edge} half_level={vdd / 2}

* supplies
Vdd vdd 0 {vdd}
Vhv vhv 0 {vhv}
Vpgnd pgnd 0 0
Vss vss 0 0

* clock through 50 ohm with 1 ns edges, three edges
Vclk clk_src 0 pulse(0 {vdd} {first_edge - 0.5n} 1n 1n {period / 2 - 1n} {period} 3)
Rclk clk_src clk 50

* comparator outputs, rising t_onset and t_done after each edge and falling 20 ns later
* An extra onset 10 ns ahead of edge 1 clears blank_held, which reset has set, so that period 1
* already carries a whole pulse.
Vdone done_src 0 pulse({vdd} 0 {first_edge + t_done} 0.5n 0.5n 20n {period})
Rdone done_src done_in 50
Xi_done done_in vss vss vdd vdd done sky130_fd_sc_hd__inv_1
Vonset onset_src 0 pulse({vdd} 0 {first_edge + t_onset - period} 0.5n 0.5n 20n {period})
Ronset onset_src onset_in 50
Xi_onset onset_in vss vss vdd vdd onset_cmp sky130_fd_sc_hd__inv_1

* invert from edge 2 on, as the logic sets it 1.5 ns after the edge
Vinv inv_src 0 pwl(0 0 {first_edge + period + 1.5n} 0 {first_edge + period + 1.7n} {vdd})
Xb_inv inv_src vss vss vdd vdd invert sky130_fd_sc_hd__buf_2
Xb_blank vss vss vss vdd vdd blank sky130_fd_sc_hd__buf_2
Vrst rst_src 0 pwl(0 0 2n 0 3n {vdd})
Rrst rst_src rst_n 50

* pulse former with the gate loads of period_ref, the array and the comparators
Xpulse clk done onset_cmp invert blank rst_n settle ramp_rst onset_rst pwm vdd vss pulse_former
Csettle settle 0 15f
Cramp_rst ramp_rst 0 40f
Conset_rst onset_rst 0 5f
Cdone done 0 5f
Conset_cmp onset_cmp 0 5f

* output chain and heater load
Xshift pwm gate_hv vdd vhv vss level_shifter
Xswitch gate_hv heat heat_on vdd vhv vss pgnd heater_switch
Rheater vhv heat 750
Cline heat vhv 0.75p
Xcount heat_on vss vss vdd vdd heat_on_n sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(clk) v(settle) v(ramp_rst) v(done) v(onset_cmp) v(pwm) v(heat) v(vhv)
let t_stop = first_edge + 2 * period + 30n
tran 1n $&t_stop
let half = half_level
let heat_half = v(vhv)[0] / 2
let edge1 = first_edge
let edge2 = first_edge + period
let edge3 = first_edge + 2 * period

* settle and the ramp release after edge 1
let clock1 = -1
let settle1 = -1
let release1 = -1
meas tran clock1 when v(clk)=$&half rise=1
meas tran settle1 when v(settle)=$&half rise=1 from=$&clock1
meas tran release1 when v(ramp_rst)=$&half fall=1 from=$&settle1
if (clock1 lt edge1 - 2n) or (settle1 lt clock1) or (release1 lt settle1)
  echo "Error: no settle pulse or ramp release after edge 1"
end

* lower half in period 1: on at the onset, off at the crossing
let onset1 = -1
let done1 = -1
let pwm_on1 = -1
let pwm_off1 = -1
let heat_on1 = -1
let heat_off1 = -1
meas tran onset1 when v(onset_cmp)=$&half rise=1 from=$&edge1
meas tran done1 when v(done)=$&half rise=1 from=$&edge1
meas tran pwm_on1 when v(pwm)=$&half rise=1 from=$&edge1 to=$&edge2
meas tran pwm_off1 when v(pwm)=$&half fall=1 from=$&edge1 to=$&edge2
meas tran heat_on1 when v(heat)=$&heat_half fall=1 from=$&edge1 to=$&edge2
meas tran heat_off1 when v(heat)=$&heat_half rise=1 from=$&edge1 to=$&edge2

* upper half in period 2: on at the crossing, off at the next onset
let done2 = -1
let onset3 = -1
let pwm_on2 = -1
let pwm_off2 = -1
let heat_on2 = -1
let heat_off2 = -1
meas tran done2 when v(done)=$&half rise=1 from=$&edge2
meas tran onset3 when v(onset_cmp)=$&half rise=1 from=$&edge3
meas tran pwm_on2 when v(pwm)=$&half rise=1 from=$&edge2
meas tran pwm_off2 when v(pwm)=$&half fall=1 from=$&pwm_on2
meas tran heat_on2 when v(heat)=$&heat_half fall=1 from=$&edge2
meas tran heat_off2 when v(heat)=$&heat_half rise=1 from=$&heat_on2

if (onset1 lt edge1) or (done1 lt onset1) or (pwm_on1 lt onset1) or (pwm_off1 lt done1) or (heat_on1 lt pwm_on1) or (heat_off1 lt pwm_off1)
  echo "Error: the lower-half pulse of period 1 misses an edge"
end
if (done2 lt edge2) or (onset3 lt edge3) or (pwm_on2 lt done2) or (pwm_off2 lt onset3) or (heat_on2 lt pwm_on2) or (heat_off2 lt pwm_off2)
  echo "Error: the upper-half pulse of period 2 misses an edge"
end

let settle_ns = (settle1 - clock1) * 1e9
let release_ns = (release1 - clock1) * 1e9
let onset_rise_ns = (pwm_on1 - onset1) * 1e9
let cross_fall_ns = (pwm_off1 - done1) * 1e9
let cross_rise_ns = (pwm_on2 - done2) * 1e9
let onset_fall_ns = (pwm_off2 - onset3) * 1e9
let heat_on_ns = (heat_on1 - pwm_on1) * 1e9
let heat_off_ns = (heat_off1 - pwm_off1) * 1e9
let heat_on_upper_ns = (heat_on2 - pwm_on2) * 1e9
let heat_off_upper_ns = (heat_off2 - pwm_off2) * 1e9
echo "settle_ns = $&settle_ns"
echo "release_ns = $&release_ns"
echo "onset_rise_ns = $&onset_rise_ns"
echo "cross_fall_ns = $&cross_fall_ns"
echo "cross_rise_ns = $&cross_rise_ns"
echo "onset_fall_ns = $&onset_fall_ns"
echo "heat_on_ns = $&heat_on_ns"
echo "heat_off_ns = $&heat_off_ns"
echo "heat_on_upper_ns = $&heat_on_upper_ns"
echo "heat_off_upper_ns = $&heat_off_upper_ns"
.endc

.end
