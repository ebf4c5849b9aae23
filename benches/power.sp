* power: overhead from both supplies at code 256, less the heater's own power, after trim

.include $ROOT/benches/harness.spice
.param code_all=256

.control
save v(heat) v(vhv) v(vdd) i(vdd) i(vhv) i(vheater) v(xcore.xpulse.onset)
let tstop = first_edge + 12.1 * period
.endc

.include $ROOT/benches/trim_search.inc

.control
let first_period = 11
let last_period = 12
.endc

.include $ROOT/benches/duty_per_period.inc

.control
* two whole periods from the first unblanked onset, one on each reference capacitor
let window_start = edge_first + onset_offset
let window_stop = window_start + 2 * period
let supply_power = -v(vdd) * i(vdd) - v(vhv) * i(vhv)
let heater_power = i(vheater) * i(vheater) * 750
meas tran supply_w avg supply_power from=$&window_start to=$&window_stop
meas tran heater_w avg heater_power from=$&window_start to=$&window_stop
let overhead_uw = 1e6 * (supply_w - heater_w)
let heater_mw = 1e3 * heater_w
let duty256_pct = mean(duty_pct)
echo "overhead_uw = $&overhead_uw"
echo "heater_mw = $&heater_mw"
echo "duty256_pct = $&duty256_pct"
.endc

.end
