* pwm: duty at the ends of the range, the step from 255 to 256 and the duty error, after trim

.include $ROOT/benches/harness.spice

* one code a period from edge 8, after the trim search
* Code 256 follows at edge 24, so the code 511 pulse ends at its own edge and not in a code 0 pulse.
.param code8=0 code9=1 code10=2 code11=3 code12=4 code13=64 code14=192 code15=255 code16=256
+ code17=320 code18=448 code19=507 code20=508 code21=509 code22=510 code23=511 code24=256

.control
save v(heat) v(vhv) v(xcore.xpulse.onset)
let tstop = first_edge + 23.1 * period
.endc

.include $ROOT/benches/trim_search.inc

.control
let first_period = 8
let last_period = 23
.endc

.include $ROOT/benches/duty_per_period.inc

.control
let lsb_pct = 100 / 512
let duty0_pct = duty_pct[0]
let duty511_pct = duty_pct[15]
let step_pct = abs(duty_pct[8] - duty_pct[7])

* duty error at 64, 192, 320 and 448
let error64 = abs(duty_pct[5] - 64 * lsb_pct)
let error192 = abs(duty_pct[6] - 192 * lsb_pct)
let error320 = abs(duty_pct[9] - 320 * lsb_pct)
let error448 = abs(duty_pct[10] - 448 * lsb_pct)
let duty_error_pct = error64
if error192 gt duty_error_pct
  let duty_error_pct = error192
end
if error320 gt duty_error_pct
  let duty_error_pct = error320
end
if error448 gt duty_error_pct
  let duty_error_pct = error448
end

* steps at codes 0 to 4 and 507 to 511, in LSB
let low_steps = (duty_pct[1,4] - duty_pct[0,3]) / lsb_pct
let high_steps = (duty_pct[12,15] - duty_pct[11,14]) / lsb_pct
let end_step_min_lsb = vecmin(low_steps)
let end_step_max_lsb = vecmax(low_steps)
if vecmin(high_steps) lt end_step_min_lsb
  let end_step_min_lsb = vecmin(high_steps)
end
if vecmax(high_steps) gt end_step_max_lsb
  let end_step_max_lsb = vecmax(high_steps)
end

echo "duty0_pct = $&duty0_pct"
echo "duty511_pct = $&duty511_pct"
echo "step_pct = $&step_pct"
echo "duty_error_pct = $&duty_error_pct"
echo "end_step_min_lsb = $&end_step_min_lsb"
echo "end_step_max_lsb = $&end_step_max_lsb"
.endc

.end
