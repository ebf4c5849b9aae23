* testmode: test-mode count of one heater pulse against its width in 5 ns tester cycles

.include $ROOT/benches/harness.spice

* Each code holds three periods from edge 8, after the trim search, first with the tester clock
* on the period clock's edges and then 2.5 ns later. Arming 100 ns ahead of each code's first edge
* leaves room for the counter's 255-cycle wait when no pulse comes, and the next arming finds it
* idle again.
.param code8=0 code9=0 code10=0 code11=128 code12=128 code13=128 code14=384 code15=384 code16=384
+ code17=511 code18=511 code19=511 code20=0 code21=0 code22=0 code23=128 code24=128 code25=128
+ code26=384 code27=384 code28=384 code29=511 code30=511 code31=511 code_all=0
.param test_mode=1 tclk_period=5n arm_at=3.45u arm_width=1.4u arm_every=1.5u
.param tclk_shift=2.5n tclk_shift_at=9.4u

.control
save v(heat) v(vhv) v(test_sdo) v(test_valid)
let tstop = 15.6e-6
.endc

.include $ROOT/benches/trim_search.inc

.control
let count_error = 0
let heat_half = mean(v(vhv)) / 2
let arm_index = 0
while arm_index lt 8
  let arm = 3.45e-6 + arm_index * 1.5e-6
  let search_from = arm + 20e-9
  let search_to = arm + 620e-9

  * width of the first heater pulse after arming
  let pulse_on = -1
  let pulse_off = -1
  meas tran pulse_on when v(heat)=$&heat_half fall=1 from=$&search_from to=$&search_to
  let width = 0
  if pulse_on gt 0
    meas tran pulse_off when v(heat)=$&heat_half rise=1 from=$&pulse_on
    let width = pulse_off - pulse_on
  end

  * the serial frame
  let frame = -1
  meas tran frame when v(test_valid)=0.9 rise=1 from=$&arm
  let count = 0
  let bit = 0
  while bit lt 8
    let sample_at = frame + 2.5e-9 + bit * 5e-9
    let level = -1
    meas tran level find v(test_sdo) at=$&sample_at
    let count = 2 * count + (level gt 0.9)
    let bit = bit + 1
  end

  let error = abs(count - width / 5e-9)
  if frame lt 0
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

.end
