* pwm: duty at the ends of the range, the step from 255 to 256 and the duty error, after trim

.include $ROOT/benches/harness.spice

* one code a period from edge 11, after the trim search
* The upper-half codes come first, and the run ends with the lower-half pulse of edge 27. The 448
* pulse runs on into the 64 pulse and is split at the tap of edge 19. Edge 26 repeats the first
* live period, code 255 at the starting trim and on the same reference capacitor, so that the
* first pulse after blank can be held to a later one.
.param code11=256 code12=320 code13=507 code14=508 code15=509 code16=510 code17=511 code18=448
+ code19=64 code20=192 code21=255 code22=0 code23=1 code24=2 code25=3 code26={search_code}
+ code27=4

.control
save v(heat) v(vhv) v(xcore.xpulse.onset)
let tstop = first_edge + 26.1 * period
let repeat_stop = first_edge + 24.8 * period
let return_stop = first_edge + 25.8 * period
stop when time = $&repeat_stop
stop when time = $&return_stop
.endc

.include $ROOT/benches/trim_search.inc

* the starting trim for edge 26, and the kept one again for edge 27
.control
let trim_set = trim_start
let pass = 0
while pass lt 2
  let bit = 0
  while bit lt 5
    let level = vdd_level * trimbit(trim_set, bit)
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  resume
  let trim_set = trim_code
  let pass = pass + 1
end
let first_period = search_first
let last_period = 27
.endc

.include $ROOT/benches/duty_per_period.inc

.control
let lsb_pct = 100 / 512
let first = -search_first
let duty0_pct = duty_pct[first + 22]
let duty511_pct = duty_pct[first + 17]
let step_pct = abs(duty_pct[first + 11] - duty_pct[first + 21])

* the first live pulse against the same code and trim at edge 26
let first_pulse_lsb = abs(duty_pct[0] - duty_pct[first + 26]) / lsb_pct
if (duty_pct[0] le 0) or (duty_pct[first + 26] le 0)
  echo "Error: no first live pulse, or no repeat of it"
end

* duty error at 64, 192, 320 and 448
let error64 = abs(duty_pct[first + 19] - 64 * lsb_pct)
let error192 = abs(duty_pct[first + 20] - 192 * lsb_pct)
let error320 = abs(duty_pct[first + 12] - 320 * lsb_pct)
let error448 = abs(duty_pct[first + 18] - 448 * lsb_pct)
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
let low_duty = vector(5)
let low_duty[0] = duty_pct[first + 22]
let low_duty[1] = duty_pct[first + 23]
let low_duty[2] = duty_pct[first + 24]
let low_duty[3] = duty_pct[first + 25]
let low_duty[4] = duty_pct[first + 27]
let low_steps = (low_duty[1,4] - low_duty[0,3]) / lsb_pct
let high_steps = (duty_pct[first + 14, first + 17] - duty_pct[first + 13, first + 16]) / lsb_pct
let end_step_min_lsb = vecmin(low_steps)
let end_step_max_lsb = vecmax(low_steps)
if vecmin(high_steps) lt end_step_min_lsb
  let end_step_min_lsb = vecmin(high_steps)
end
if vecmax(high_steps) gt end_step_max_lsb
  let end_step_max_lsb = vecmax(high_steps)
end

let period_number = first_period
while period_number le last_period
  let measured = duty_pct[period_number - first_period]
  echo "period $&period_number duty $&measured %"
  let period_number = period_number + 1
end
echo "duty0_pct = $&duty0_pct"
echo "duty511_pct = $&duty511_pct"
echo "step_pct = $&step_pct"
echo "duty_error_pct = $&duty_error_pct"
echo "end_step_min_lsb = $&end_step_min_lsb"
echo "end_step_max_lsb = $&end_step_max_lsb"
echo "first_pulse_lsb = $&first_pulse_lsb"
.endc

* heater node of the periods at codes 0, 256 and 511, for the datasheet
* Each window runs 40 ns past the next edge, because an upper-half pulse ends after the next onset.
.control
set bench_plot = $curplot
foreach code 0 256 511
  let wave_edge = 22 * ($code eq 0) + 11 * ($code eq 256) + 17 * ($code eq 511)
  let wave_start = first_edge + (wave_edge - 1) * period
  let lin-tstart = wave_start
  let lin-tstop = wave_start + period + 40n
  let lin-tstep = 0.1n
  linearize v(heat)
  let ns_from_edge = 1e9 * (time - time[0])
  setscale ns_from_edge
  set wr_singlescale
  set wr_vecnames
  wrdata heat_code_{$code}.txt v(heat)
  unset wr_singlescale
  unset wr_vecnames
  setplot $bench_plot
end
.endc

.end
