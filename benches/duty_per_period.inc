* heater duty of each period, for the bench that includes this file after its main transient
*
* The bench sets first_period and last_period (clock edge numbers). A period's window starts 1 ns
* after its onset tap, before the heater can answer that tap, and lasts one clock period, so a
* lower-half pulse lies inside its window and an upper-half pulse ends in the next one.
* duty_pct[k] is the share of window first_period + k with the heater node below vhv/2.

.control
let heater_on = v(heat) lt (v(vhv) / 2)
let edge_first = 50e-9 + (first_period - 1) * 500e-9
meas tran onset_first when v(xcore.xpulse.onset)=0.9 rise=1 from=$&edge_first
let onset_offset = onset_first - edge_first + 1e-9
let periods = last_period - first_period + 1
let duty_pct = vector(periods)
let k = 0
while k lt periods
  let window_start = edge_first + k * 500e-9 + onset_offset
  let window_stop = window_start + 500e-9
  let on_time = -1
  meas tran on_time integ heater_on from=$&window_start to=$&window_stop
  let duty_pct[k] = 100 * on_time / 500e-9
  let k = k + 1
end
.endc
