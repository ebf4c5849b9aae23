* heater turn-off at a reset asserted with the heater on, and the heater duty while it is held
*
* The bench sets reset_from, a time shortly ahead of the reset's falling edge, and saves v(rst_n),
* v(heat) and v(vhv). logic_half is vdd/2.

.control
let heat_half = mean(v(vhv)) / 2
let reset_failed = 0

* reset edges at vdd/2
let reset_fall = -1
let reset_rise = -1
meas tran reset_fall when v(rst_n)=$&logic_half fall=1 from=$&reset_from
if reset_fall gt reset_from
  meas tran reset_rise when v(rst_n)=$&logic_half rise=1 from=$&reset_fall
end
if (reset_fall le reset_from) or (reset_rise le reset_fall)
  echo "Error: no reset asserted and released after $&reset_from s"
  let reset_failed = 1
end

* the heater must be on when the reset comes
if reset_failed eq 0
  let heat_at_reset = 1e9
  meas tran heat_at_reset find v(heat) at=$&reset_fall
  if heat_at_reset ge heat_half
    echo "Error: the heater is not on when the reset is asserted"
    let reset_failed = 1
  end
end

* turn-off, heater node rising through vhv/2
* A heater still on at the release is timed as the whole hold, so it fails any sensible limit
* even where the error line is not read.
let reset_off_at = -1
if reset_failed eq 0
  meas tran reset_off_at when v(heat)=$&heat_half rise=1 from=$&reset_fall to=$&reset_rise
  if reset_off_at le reset_fall
    echo "Error: the heater stays on through the reset"
    let reset_off_at = reset_rise
  end
end

* on time below vhv/2 from the turn-off to the release
* Each step counts as on when the mean of its two ends is below vhv/2. Steps that cross either
* end of the window are left out, which is at most one step each.
let reset_off_ns = 1e6
let reset_duty_pct = 100
if reset_failed eq 0
  let reset_off_ns = 1e9 * (reset_off_at - reset_fall)
  let window_from = reset_off_at
  if reset_off_at ge reset_rise
    let window_from = reset_fall
  end
  let points = length(time)
  let step = time[1, points - 1] - time[0, points - 2]
  let heat_low = ((v(heat)[0, points - 2] + v(heat)[1, points - 1]) / 2) lt heat_half
  let inside = (time[0, points - 2] ge window_from) * (time[1, points - 1] le reset_rise)
  let reset_on_time = mean(step * heat_low * inside) * (points - 1)
  let reset_duty_pct = 100 * reset_on_time / (reset_rise - window_from)
end
.endc
