* model bench, whole circuit: duty at codes 64, 192, 320 and 448 after its own trim search

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/harness.spice

* one code a period from edge 11
* The run ends with the short lower-half pulse of edge 14, so it stops soon after that crossing.
* The 448 pulse runs on into the 64 pulse and is split at the tap of edge 14.
.param code11=192 code12=320 code13=448 code14=64

.control
save v(heat) v(vhv) v(xcore.xpulse.onset)
let tstop = first_edge + 13.25 * period
.endc

.include $ROOT/benches/trim_search.inc

.control
let first_period = 11
let last_period = 14
.endc

.include $ROOT/benches/duty_per_period.inc

.control
let duty_192_pct = duty_pct[0]
let duty_320_pct = duty_pct[1]
let duty_448_pct = duty_pct[2]
let duty_64_pct = duty_pct[3]
echo "duty_64_pct = $&duty_64_pct"
echo "duty_192_pct = $&duty_192_pct"
echo "duty_320_pct = $&duty_320_pct"
echo "duty_448_pct = $&duty_448_pct"
.endc

.end
