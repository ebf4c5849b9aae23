* mismatch: heater duty at code 128 of one mismatch sample, after its own trim

.include $ROOT/benches/harness.spice
.param code_all=128

.control
save v(heat) v(vhv) v(xcore.xpulse.onset)
* the transient ends 0.6 period after edge 12, once the code 128 pulse of period 12 is over
let tstop = first_edge + 11.6 * period
.endc

.include $ROOT/benches/trim_search.inc

.control
let first_period = 11
let last_period = 12
.endc

.include $ROOT/benches/duty_per_period.inc

.control
* the mean of two periods, one on each reference capacitor
let duty128_pct = mean(duty_pct)
echo "duty128_pct = $&duty128_pct"
.endc

.end
