* mismatch: heater duty at code 128 of one mismatch sample, after its own trim

.include $ROOT/benches/harness.spice
.param code_all=128

.include $ROOT/benches/trim_search.inc

.control
save v(heat) v(vhv) v(xcore.xpulse.lead)
tran 1n 3.1u
let first_period = 5
let last_period = 6
.endc

.include $ROOT/benches/duty_per_period.inc

.control
* the mean of two periods, one on each reference capacitor
let duty128_pct = mean(duty_pct)
echo "duty128_pct = $&duty128_pct"
.endc

.end
