output stage supply testbench: heater current while vdd is absent, late or lost, and in operation with ground bounce

.param t_loss=1.5u t_end=3.5u bounce=0.2
.csparam t_loss={t_loss} t_end={t_end} vdd_half={vdd/2} vhv_half={vhv/2} vhv_level={vhv}

* output stage with its real loads
* The pwm buffer and the counter inverter sit on the stage's own vdd and vss, as the logic does,
* so neither can drive the stage while vdd is missing.
.subckt output_stage level vdd vhv vss top pgnd
Xpwm level vss vss vdd vdd pwm sky130_fd_sc_hd__buf_2
Xshift pwm drive vdd vhv vss level_shifter
Xswitch drive heat heat_on vdd vhv vss pgnd heater_switch
Rheater top heat 750
Cline heat 0 0.75p
Xcount heat_on vss vss vdd vdd heat_on_n sky130_fd_sc_hd__inv_2
.ends output_stage

* supplies
* vhv ramps up at 100 ns, so the absent and late cases power up vhv first and every other case
* powers up vdd first.
Vvhv vhv 0 PWL(0 0 100n 0 300n {vhv})
Vabsent vdd_absent 0 0
Vlate vdd_late 0 PWL(0 0 1u 0 2u {vdd})
Vfirst vdd_first 0 {vdd}
Vfall_1us vdd_1us 0 PWL(0 {vdd} {t_loss} {vdd} {t_loss + 1u} 0)
Vfall_200ns vdd_200ns 0 PWL(0 {vdd} {t_loss} {vdd} {t_loss + 200n} 0)
Vfall_50ns vdd_50ns 0 PWL(0 {vdd} {t_loss} {vdd} {t_loss + 50n} 0)
Vop vdd_op 0 {vdd}

* vdd absent, pwm held high by a buffer on a supply of its own
Vlogic vlogic 0 {vdd}
Xpwm_absent vlogic 0 0 vlogic vlogic pwm_absent sky130_fd_sc_hd__buf_2
Xshift_absent pwm_absent drive_absent vdd_absent vhv 0 level_shifter
Xswitch_absent drive_absent heat_absent heat_on_absent vdd_absent vhv 0 pgnd_absent heater_switch
Vpgnd_absent pgnd_absent 0 0
Vheater_absent vhv top_absent 0
Rheater_absent top_absent heat_absent 750
Cline_absent heat_absent 0 0.75p

* vdd comes up after vhv, pwm high
Xlate vdd_late vdd_late vhv 0 top_late pgnd_late output_stage
Vpgnd_late pgnd_late 0 0
Vheater_late vhv top_late 0

* vdd up before vhv, pwm low
Xfirst 0 vdd_first vhv 0 top_first pgnd_first output_stage
Vpgnd_first pgnd_first 0 0
Vheater_first vhv top_first 0

* vdd lost with the heater on, in 1 us, 200 ns and 50 ns
Xlost_1us vdd_1us vdd_1us vhv 0 top_1us 0 output_stage
Vheater_1us vhv top_1us 0
Xlost_200ns vdd_200ns vdd_200ns vhv 0 top_200ns 0 output_stage
Vheater_200ns vhv top_200ns 0
Xlost_50ns vdd_50ns vdd_50ns vhv 0 top_50ns 0 output_stage
Vheater_50ns vhv top_50ns 0

* normal operation at 2 MHz
* The level shifter has a vhv source of its own, so its current is read apart from the driver and
* the heater. The first period is clean and gives the delays. From 2 us on, the stage's own vss
* rises by the bounce for 4.5 ns at every pwm edge, while vdd and the heater return stay at the
* board's ground, so the monitor sees vdd less the bounce.
Vpwm_op pwm_op 0 PULSE(0 {vdd} 1u 0.2n 0.2n 250n 500n)
Vbounce vss_op 0 PULSE(0 {bounce} 2.0005u 0.5n 2n 2n 250n)
Vshift_op vhv_op 0 PWL(0 0 100n 0 300n {vhv})
Xpwm_op pwm_op vss_op vss_op vdd_op vdd_op pwm_in_op sky130_fd_sc_hd__buf_2
Xshift_op pwm_in_op drive_op vdd_op vhv_op vss_op level_shifter
Xswitch_op drive_op heat_op heat_on_op vdd_op vhv vss_op 0 heater_switch
Vheater_op vhv top_op 0
Rheater_op top_op heat_op 750
Cline_op heat_op 0 0.75p
Xcount_op heat_on_op vss_op vss_op vdd_op vdd_op heat_on_n_op sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(vdd_late) v(vdd_1us) v(vdd_200ns) v(vdd_50ns) v(pwm_in_op) v(drive_op) v(xshift_op.rail)
+ i(vpgnd_absent) i(vpgnd_late) i(vpgnd_first) i(vheater_1us) i(vheater_200ns) i(vheater_50ns)
+ i(vheater_op) i(vshift_op)
tran 0.5n $&t_end

* on current before the loss
meas tran i_on find i(vheater_1us) at=$&t_loss
let heater_on_ma = i_on*1e3
echo "heater_on_ma = $&heater_on_ma"

* vdd lost with the heater on
* off_vdd is vdd at the last fall of the heater current through 10 uA, and 0 when the current
* is still above 10 uA at the end. lost_ua is the largest heater current while vdd is below 0.7 V,
* taken point by point.
let heater_off_ua = 0
foreach fall 1us 200ns 50ns
  let end_current = i(vheater_$fall)[length(time) - 1]
  let off_vdd = 0
  if end_current lt 10u
    let t_off = 0
    meas tran t_off when i(vheater_$fall)=10u fall=last from=$&t_loss
    if t_off gt t_loss
      meas tran vdd_at_off find v(vdd_$fall) at=$&t_off
      let off_vdd = vdd_at_off
    end
  end
  let lost_ua = vecmax(abs(i(vheater_$fall))*(v(vdd_$fall) lt 0.7))*1e6
  if lost_ua gt heater_off_ua
    let heater_off_ua = lost_ua
  end
  echo "off_vdd_$fall = $&off_vdd"
  echo "lost_ua_$fall = $&lost_ua"
end

* normal operation
* level shifter delays in the clean first period, from pwm at vdd/2 to its output at vhv/2
meas tran shift_rise trig v(pwm_in_op) val=$&vdd_half rise=1 td=0.9u targ v(drive_op) val=$&vhv_half rise=1 td=0.9u
meas tran shift_fall trig v(pwm_in_op) val=$&vdd_half fall=1 td=0.9u targ v(drive_op) val=$&vhv_half fall=1 td=0.9u
let shift_rise_ns = shift_rise*1e9
let shift_fall_ns = shift_fall*1e9
let shift_skew_ns = abs(shift_rise - shift_fall)*1e9
echo "shift_rise_ns = $&shift_rise_ns"
echo "shift_fall_ns = $&shift_fall_ns"
echo "shift_skew_ns = $&shift_skew_ns"

* level shifter current from vhv, held in each pwm state late in the run and averaged over a period
meas tran shift_high avg i(vshift_op) from=3.05u to=3.24u
meas tran shift_low avg i(vshift_op) from=3.30u to=3.49u
meas tran shift_period avg i(vshift_op) from=1u to=1.5u
let shift_static_ua = abs(shift_high)*1e6
if abs(shift_low) gt abs(shift_high)
  let shift_static_ua = abs(shift_low)*1e6
end
let shift_uw = abs(shift_period)*vhv_level*1e6
meas tran rail_v find v(xshift_op.rail) at=3.49u
echo "shift_static_ua = $&shift_static_ua"
echo "shift_uw = $&shift_uw"
echo "rail_v = $&rail_v"

* The heater must stay on from 5 ns after each pwm rise to the pwm fall, bounce or not.
let bounce_on_ma = 1e3
let period_index = 0
while period_index lt 5
  let on_start = 1u + period_index*500n + 5n
  let on_end = on_start + 245n
  meas tran on_min min i(vheater_op) from=$&on_start to=$&on_end
  if on_min*1e3 lt bounce_on_ma
    let bounce_on_ma = on_min*1e3
  end
  let period_index = period_index + 1
end
echo "bounce_on_ma = $&bounce_on_ma"

* vhv first, then vdd late
meas tran t_on when i(vpgnd_late)=$&i_on/2 rise=1 td=1u
meas tran heater_on_vdd find v(vdd_late) at=$&t_on
echo "heater_on_vdd = $&heater_on_vdd"

* switch current while the supplies come up, averaged over 20 ns
* The switch gate snaps to ground when its driver wakes with vhv, which couples a spike of a few
* nanoseconds through the drain. It carries no heat worth counting, and a switch that conducts
* still shows in the average. The switch current is read at pgnd because the line charges through
* the heater as vhv ramps.
let charge_absent = integ(abs(i(vpgnd_absent)))
let charge_late = integ(abs(i(vpgnd_late)))
let charge_first = integ(abs(i(vpgnd_first)))
set transient = $curplot
linearize charge_absent charge_late charge_first v(vdd_late)
let heater_off_ua = {$transient}.heater_off_ua
let points = length(time)
let span = 40
let window = span*(time[1] - time[0])
let absent_avg = 1e6*(charge_absent[span, points - 1] - charge_absent[0, points - 1 - span])/window
let late_avg = 1e6*(charge_late[span, points - 1] - charge_late[0, points - 1 - span])/window
let first_avg = 1e6*(charge_first[span, points - 1] - charge_first[0, points - 1 - span])/window
let late_low = (v(vdd_late)[span, points - 1] lt 0.7)*(v(vdd_late)[0, points - 1 - span] lt 0.7)

* vhv first with vdd absent, vhv first with vdd late, and vdd first with pwm low
let absent_ua = vecmax(absent_avg)
let late_ua = vecmax(late_avg*late_low)
let first_ua = vecmax(first_avg)
echo "absent_ua = $&absent_ua"
echo "late_ua = $&late_ua"
echo "first_ua = $&first_ua"

* largest of the cases with vdd below 0.7 V
if absent_ua gt heater_off_ua
  let heater_off_ua = absent_ua
end
if late_ua gt heater_off_ua
  let heater_off_ua = late_ua
end
echo "heater_off_ua = $&heater_off_ua"
.endc
.end
