* pwm: duty at the ends of the range, the step from 255 to 256 and the duty error, after trim

.include $ROOT/benches/harness.spice

* one code a period from edge 8, after the trim search
* The upper-half codes come first, so the run ends with the lower-half pulse of edge 23 and needs
* no edge 24. The 448 pulse runs on into the 64 pulse and is split at the tap of edge 16.
.param code8=256 code9=320 code10=507 code11=508 code12=509 code13=510 code14=511 code15=448
+ code16=64 code17=192 code18=255 code19=0 code20=1 code21=2 code22=3 code23=4

.control
save v(heat) v(vhv) v(xcore.xpulse.onset)
let tstop = first_edge + 22.1 * period
.endc

.include $ROOT/benches/trim_search.inc

.control
let first_period = 8
let last_period = 23
.endc

.include $ROOT/benches/duty_per_period.inc

.control
let lsb_pct = 100 / 512
let duty0_pct = duty_pct[11]
let duty511_pct = duty_pct[6]
let step_pct = abs(duty_pct[0] - duty_pct[10])

* duty error at 64, 192, 320 and 448
let error64 = abs(duty_pct[8] - 64 * lsb_pct)
let error192 = abs(duty_pct[9] - 192 * lsb_pct)
let error320 = abs(duty_pct[1] - 320 * lsb_pct)
let error448 = abs(duty_pct[7] - 448 * lsb_pct)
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
let low_steps = (duty_pct[12,15] - duty_pct[11,14]) / lsb_pct
let high_steps = (duty_pct[3,6] - duty_pct[2,5]) / lsb_pct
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
