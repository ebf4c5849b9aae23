* testmode: test-mode count of one heater pulse against its width in 5 ns tester cycles

.include $ROOT/benches/harness.spice

* each code holds three periods: arming 100 ns ahead of its first edge leaves room for the
* counter's 255-cycle wait when no pulse comes, and the next arming finds it idle again
.param code5=0 code6=0 code7=0 code8=128 code9=128 code10=128 code11=384 code12=384 code13=384
+ code14=511 code15=511 code16=511 code_all=0
.param test_mode=1 tclk_period=5n arm_at=1.95u arm_width=1.4u arm_every=1.5u

.include $ROOT/benches/trim_search.inc

.control
let count_error = 0
let phase_index = 0
while phase_index lt 2
  * tester clock edges at 0 ns and at 2.5 ns from the period clock's edges
  if phase_index eq 0
    alterparam tclk_phase=0
  else
    alterparam tclk_phase=2.5n
  end
  reset
  save v(heat) v(vhv) v(test_sdo) v(test_valid)
  tran 1n 8.1u
  let heat_half = mean(v(vhv)) / 2
  let code_index = 0
  while code_index lt 4
    let arm = 1.95e-6 + code_index * 1.5e-6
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
    echo "tclk phase $&phase_index code step $&code_index width $&width_ns ns count $&count"
    let code_index = code_index + 1
  end
  let phase_index = phase_index + 1
end
echo "count_error = $&count_error"
.endc

.end
