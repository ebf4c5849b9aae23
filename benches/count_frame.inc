* test-mode count of each arming against its heater pulse, for the bench that includes this file
* after its transient
*
* The bench sets arm_count, tclk_period, and armK and window_endK for K = 1 to arm_count: arming
* K and the end of its tester clock window. It also sets setup_error, 0 when its own set-up held
* and 255 when it did not. The pulse of an arming is the first whole stretch with
* the heater node below vhv/2 that starts at least four tester cycles after the arming, and its
* count is the frame on test_sdo, MSB first, sampled in the middle of each bit from the rise of
* test_valid. count_error is the worst difference between count and width in tester cycles, and
* 255 where the pulse or the frame is missing or the set-up failed.

.control
let count_error = setup_error
* vhv may ramp up at the start of the run, so the threshold is half its final value
let heat_half = vecmax(v(vhv)) / 2
let arm_index = 0
while arm_index lt arm_count
  let arm_number = arm_index + 1
  let arm = arm$&arm_number
  let search_from = arm + 4 * tclk_period
  let search_to = window_end$&arm_number

  * width of the pulse
  let pulse_on = -1
  let pulse_off = -1
  meas tran pulse_on when v(heat)=$&heat_half fall=1 from=$&search_from to=$&search_to
  let width = 0
  if pulse_on gt 0
    meas tran pulse_off when v(heat)=$&heat_half rise=1 from=$&pulse_on to=$&search_to
    let width = pulse_off - pulse_on
  end

  * the serial frame
  let frame = -1
  meas tran frame when v(test_valid)=0.9 rise=1 from=$&arm to=$&search_to
  let count = 0
  let unread = 0
  let bit = 0
  while bit lt 8
    let sample_at = frame + (bit + 0.5) * tclk_period
    let level = -1
    meas tran level find v(test_sdo) at=$&sample_at
    let unread = unread + (level lt 0)
    let count = 2 * count + (level gt 0.9)
    let bit = bit + 1
  end

  let error = abs(count - width / tclk_period)
  if (frame lt 0) or (unread gt 0) or (pulse_off le pulse_on)
    let error = 255
  end
  if error gt count_error
    let count_error = error
  end
  let width_ns = width * 1e9
  echo "arming $&arm_index width $&width_ns ns count $&count"
  let arm_index = arm_index + 1
end
echo "count_error = $&count_error"
.endc
