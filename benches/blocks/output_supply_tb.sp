output stage supply testbench: heater current while vdd is absent or lost

* supplies
* vhv ramps up at 100 ns, so the absent case also covers a vhv-first power-up.
* Each case has its own pgnd source, so the switch current is read apart from the line charging current.
Vvhv vhv 0 PWL(0 0 100n 0 300n {vhv})
Vlogic vlogic 0 {vdd}
Vabsent vdd_absent 0 0
Vlost vdd_lost 0 PWL(0 {vdd} 1u {vdd} 2u 0)
Vlate vdd_late 0 PWL(0 0 1u 0 2u {vdd})

* vdd absent, pwm held high by a buffer on its own supply
Xpwm_absent vlogic 0 0 vlogic vlogic pwm_absent sky130_fd_sc_hd__buf_2
Xshift_absent pwm_absent drive_absent vdd_absent vhv 0 level_shifter
Xswitch_absent drive_absent heat_absent heat_on_absent vdd_absent vhv 0 pgnd_absent heater_switch
Vpgnd_absent pgnd_absent 0 0
Vheater_absent vhv top_absent 0
Rheater_absent top_absent heat_absent 750
Cline_absent heat_absent 0 0.75p

* vdd lost while the heater is on, pwm buffer on the same vdd
Xpwm_lost vdd_lost 0 0 vdd_lost vdd_lost pwm_lost sky130_fd_sc_hd__buf_2
Xshift_lost pwm_lost drive_lost vdd_lost vhv 0 level_shifter
Xswitch_lost drive_lost heat_lost heat_on_lost vdd_lost vhv 0 pgnd_lost heater_switch
Vpgnd_lost pgnd_lost 0 0
Vheater_lost vhv top_lost 0
Rheater_lost top_lost heat_lost 750
Cline_lost heat_lost 0 0.75p

* vdd comes up after vhv, pwm buffer on the same vdd
Xpwm_late vdd_late 0 0 vdd_late vdd_late pwm_late sky130_fd_sc_hd__buf_2
Xshift_late pwm_late drive_late vdd_late vhv 0 level_shifter
Xswitch_late drive_late heat_late heat_on_late vdd_late vhv 0 pgnd_late heater_switch
Vpgnd_late pgnd_late 0 0
Vheater_late vhv top_late 0
Rheater_late top_late heat_late 750
Cline_late heat_late 0 0.75p

.control
set num_threads=1
save v(vdd_lost) v(vdd_late) i(vheater_lost) i(vpgnd_absent) i(vpgnd_lost) i(vpgnd_late)
tran 1n 3u

meas tran i_on find i(vheater_lost) at=900n
meas tran i_absent max i(vpgnd_absent) from=0 to=3u
meas tran i_lost find i(vpgnd_lost) at=3u
meas tran t_off when i(vheater_lost)=$&i_on/2 fall=1 td=1u
meas tran vdd_off find v(vdd_lost) at=$&t_off
meas tran i_late_off max i(vpgnd_late) from=0 to=1u
meas tran t_on when i(vpgnd_late)=$&i_on/2 rise=1 td=1u
meas tran vdd_on find v(vdd_late) at=$&t_on
let heater_late_pct = 100*i_late_off/i_on
let heater_on_ma = i_on*1e3
let heater_absent_pct = 100*i_absent/i_on
let heater_lost_pct = 100*abs(i_lost)/i_on
echo "heater_on_ma = $&heater_on_ma"
echo "heater_absent_pct = $&heater_absent_pct"
echo "heater_lost_pct = $&heater_lost_pct"
echo "heater_off_vdd = $&vdd_off"
echo "heater_late_pct = $&heater_late_pct"
echo "heater_on_vdd = $&vdd_on"
.endc
.end
