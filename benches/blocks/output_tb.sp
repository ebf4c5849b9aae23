output stage testbench: level_shifter and heater_switch with the heater load

* supplies
Vvdd vdd 0 {vdd}
Vvhv vhv 0 {vhv}
Vpgnd pgnd 0 0
* the stimulus buffer and the counter load have their own supply, so only the output stage is in the power figure
Vlogic vlogic 0 {vdd}

* pwm stimulus
Vstim stim 0 PWL(0 0
* three periods at 50 % duty
+ 100n 0 100.2n {vdd} 350n {vdd} 350.2n 0
+ 600n 0 600.2n {vdd} 850n {vdd} 850.2n 0
+ 1100n 0 1100.2n {vdd} 1350n {vdd} 1350.2n 0
* pulses of 0.4 to 8 ns
+ 1500n 0 1500.2n {vdd} 1500.4n {vdd} 1500.6n 0
+ 1540n 0 1540.2n {vdd} 1540.6n {vdd} 1540.8n 0
+ 1580n 0 1580.2n {vdd} 1580.8n {vdd} 1581n 0
+ 1620n 0 1620.2n {vdd} 1621n {vdd} 1621.2n 0
+ 1660n 0 1660.2n {vdd} 1661.5n {vdd} 1661.7n 0
+ 1700n 0 1700.2n {vdd} 1702n {vdd} 1702.2n 0
+ 1740n 0 1740.2n {vdd} 1743n {vdd} 1743.2n 0
+ 1780n 0 1780.2n {vdd} 1784n {vdd} 1784.2n 0
+ 1820n 0 1820.2n {vdd} 1826n {vdd} 1826.2n 0
+ 1860n 0 1860.2n {vdd} 1868n {vdd} 1868.2n 0
* gaps of 0.4 to 8 ns
+ 1900n 0 1900.2n {vdd}
+ 1950n {vdd} 1950.2n 0 1950.4n 0 1950.6n {vdd}
+ 1990n {vdd} 1990.2n 0 1990.6n 0 1990.8n {vdd}
+ 2030n {vdd} 2030.2n 0 2030.8n 0 2031n {vdd}
+ 2070n {vdd} 2070.2n 0 2071n 0 2071.2n {vdd}
+ 2110n {vdd} 2110.2n 0 2111.5n 0 2111.7n {vdd}
+ 2150n {vdd} 2150.2n 0 2152n 0 2152.2n {vdd}
+ 2190n {vdd} 2190.2n 0 2193n 0 2193.2n {vdd}
+ 2230n {vdd} 2230.2n 0 2234n 0 2234.2n {vdd}
+ 2270n {vdd} 2270.2n 0 2276n 0 2276.2n {vdd}
+ 2310n {vdd} 2310.2n 0 2318n 0 2318.2n {vdd}
+ 2400n {vdd} 2400.2n 0)
Rstim stim stim_r 50
Xpwm stim_r 0 0 vlogic vlogic pwm sky130_fd_sc_hd__buf_2

* device under test
Xshift pwm drive vdd vhv 0 level_shifter
Xswitch drive heat heat_on vdd vhv 0 pgnd heater_switch

* heater and line
Vheater vhv heater_top 0
Rheater heater_top heat 750
Cline heat 0 0.75p

* counter input on heat_on
Xcount heat_on 0 0 vlogic vlogic heat_on_n sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(pwm) v(heat) v(heat_on) v(vdd) v(vhv) i(vvdd) i(vvhv) i(vpgnd) i(vheater)
+ v(xswitch.sensed) v(xswitch.sensed_n) v(xswitch.heat_on_n)
tran 50p 2450n

let vmid = v(vdd)[0]/2
let vhalf = v(vhv)[0]/2
let v10 = v(vhv)[0]*0.1
let v90 = v(vhv)[0]*0.9

* switch on resistance, 200 ns into a pulse
meas tran heat_settled find v(heat) at=1300n
meas tran switch_current find i(vpgnd) at=1300n
let ron_ohm = heat_settled/switch_current
let von_v = heat_settled
echo "ron_ohm = $&ron_ohm"
echo "von_v = $&von_v"

* delays from each pwm edge to heat at vhv/2, and heat edges, in the second period
meas tran t_rise trig v(pwm) val=$&vmid rise=1 td=550n targ v(heat) val=$&vhalf fall=1 td=550n
meas tran t_fall trig v(pwm) val=$&vmid fall=1 td=550n targ v(heat) val=$&vhalf rise=1 td=550n
meas tran t_edge_fall trig v(heat) val=$&v90 fall=1 td=550n targ v(heat) val=$&v10 fall=1 td=550n
meas tran t_edge_rise trig v(heat) val=$&v10 rise=1 td=550n targ v(heat) val=$&v90 rise=1 td=550n
let delay_rise_ns = t_rise*1e9
let delay_fall_ns = t_fall*1e9
let edge_rise_ns = t_edge_rise*1e9
let edge_fall_ns = t_edge_fall*1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "edge_rise_ns = $&edge_rise_ns"
echo "edge_fall_ns = $&edge_fall_ns"

* overhead over the second period
let p_supply = -(v(vdd)*i(vvdd) + v(vhv)*i(vvhv))
let p_heater = 750*i(vheater)*i(vheater)
meas tran p_supply_avg avg p_supply from=600n to=1100n
meas tran p_heater_avg avg p_heater from=600n to=1100n
let overhead_uw = (p_supply_avg - p_heater_avg)*1e6
echo "overhead_uw = $&overhead_uw"

* excursions past the rails over the whole run, at sensed and at the buffer nodes between it and heat_on
let sense_over_vdd_v = vecmax(v(xswitch.sensed) - v(vdd))
let sense_under_vss_v = vecmax(-v(xswitch.sensed))
let buffer_over_vdd_v = vecmax(v(xswitch.sensed_n) - v(vdd))
let inner = vecmax(v(xswitch.heat_on_n) - v(vdd))
let buffer_over_vdd_v = buffer_over_vdd_v + (inner - buffer_over_vdd_v) * (inner gt buffer_over_vdd_v)
let buffer_under_vss_v = vecmax(-v(xswitch.sensed_n))
let inner = vecmax(-v(xswitch.heat_on_n))
let buffer_under_vss_v = buffer_under_vss_v + (inner - buffer_under_vss_v) * (inner gt buffer_under_vss_v)

* a node that stays inside its rails reads 0
let sense_over_vdd_v = abs(sense_over_vdd_v) * (sense_over_vdd_v gt 0)
let sense_under_vss_v = abs(sense_under_vss_v) * (sense_under_vss_v gt 0)
let buffer_over_vdd_v = abs(buffer_over_vdd_v) * (buffer_over_vdd_v gt 0)
let buffer_under_vss_v = abs(buffer_under_vss_v) * (buffer_under_vss_v gt 0)
echo "sense_over_vdd_v = $&sense_over_vdd_v"
echo "sense_under_vss_v = $&sense_under_vss_v"
echo "buffer_over_vdd_v = $&buffer_over_vdd_v"
echo "buffer_under_vss_v = $&buffer_under_vss_v"

* widths of short pulses and gaps at pwm, heat and heat_on
compose widths values 0.4n 0.6n 0.8n 1n 1.5n 2n 3n 4n 6n 8n
let count = length(widths)
let offset = t_fall - t_rise
let pulse_error = widths*0 + 1
let gap_error = widths*0 + 1
let sense_pulse = widths*0 + 1
let sense_gap = widths*0 + 1
let k = 0
while k lt count
  let t_pulse = 1495n + k*40n
  let t_pulse_end = t_pulse + 30n
  meas tran pwm_peak max v(pwm) from=$&t_pulse to=$&t_pulse_end
  meas tran heat_low min v(heat) from=$&t_pulse to=$&t_pulse_end
  meas tran sense_peak max v(heat_on) from=$&t_pulse to=$&t_pulse_end
  if pwm_peak gt vmid
    meas tran pwm_width trig v(pwm) val=$&vmid rise=1 td=$&t_pulse targ v(pwm) val=$&vmid fall=1 td=$&t_pulse
    if heat_low lt vhalf
      meas tran heat_width trig v(heat) val=$&vhalf fall=1 td=$&t_pulse targ v(heat) val=$&vhalf rise=1 td=$&t_pulse
      let pulse_error[k] = heat_width - pwm_width - offset
      if sense_peak gt vmid
        meas tran sense_width trig v(heat_on) val=$&vmid rise=1 td=$&t_pulse targ v(heat_on) val=$&vmid fall=1 td=$&t_pulse
        let sense_pulse[k] = sense_width - heat_width
      end
    end
  end

  let t_gap = 1945n + k*40n
  let t_gap_end = t_gap + 30n
  meas tran pwm_dip min v(pwm) from=$&t_gap to=$&t_gap_end
  meas tran heat_high max v(heat) from=$&t_gap to=$&t_gap_end
  meas tran sense_dip min v(heat_on) from=$&t_gap to=$&t_gap_end
  if pwm_dip lt vmid
    meas tran pwm_gap trig v(pwm) val=$&vmid fall=1 td=$&t_gap targ v(pwm) val=$&vmid rise=1 td=$&t_gap
    if heat_high gt vhalf
      meas tran heat_gap trig v(heat) val=$&vhalf rise=1 td=$&t_gap targ v(heat) val=$&vhalf fall=1 td=$&t_gap
      let gap_error[k] = heat_gap - pwm_gap + offset
      if sense_dip lt vmid
        meas tran sense_gap_width trig v(heat_on) val=$&vmid fall=1 td=$&t_gap targ v(heat_on) val=$&vmid rise=1 td=$&t_gap
        let sense_gap[k] = sense_gap_width - heat_gap
      end
    end
  end
  let k = k + 1
end

* heat_on is judged against its own offset at the widest pulse
let sense_pulse_error = sense_pulse - sense_pulse[count - 1]
let sense_gap_error = sense_gap - sense_gap[count - 1]
let pulse_error_ns = pulse_error*1e9
let gap_error_ns = gap_error*1e9
let sense_pulse_error_ns = sense_pulse_error*1e9
let sense_gap_error_ns = sense_gap_error*1e9
print widths pulse_error_ns gap_error_ns sense_pulse_error_ns sense_gap_error_ns

* scan down from the widest until an error exceeds 0.3 ns
* A result of 99 ns means that even the widest pulse or gap failed.
let errors = vector(4)
let shortest = vector(4)*0 + 99n
let open = vector(4)*0 + 1
let k = count - 1
while k ge 0
  let errors[0] = pulse_error[k]
  let errors[1] = gap_error[k]
  let errors[2] = sense_pulse_error[k]
  let errors[3] = sense_gap_error[k]
  let j = 0
  while j lt 4
    if open[j]
      if abs(errors[j]) le 0.3n
        let shortest[j] = widths[k]
      else
        let open[j] = 0
      end
    end
    let j = j + 1
  end
  let k = k - 1
end
let min_pulse_ns = shortest[0]*1e9
let min_gap_ns = shortest[1]*1e9
let sense_min_pulse_ns = shortest[2]*1e9
let sense_min_gap_ns = shortest[3]*1e9
echo "min_pulse_ns = $&min_pulse_ns"
echo "min_gap_ns = $&min_gap_ns"
echo "sense_min_pulse_ns = $&sense_min_pulse_ns"
echo "sense_min_gap_ns = $&sense_min_gap_ns"
.endc
.end
