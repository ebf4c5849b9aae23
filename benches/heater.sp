* heater: heater node while the switch is on, at code 511

* The on-voltage depends on the switch and its gate drive alone, not on the ramp, so this bench
* runs at mid trim with no trim search.

.include $ROOT/benches/harness.spice
.param code_all=511 search_code=511

.control
set num_threads=1
save v(heat)
let tstop = first_edge + 5.9 * period
.endc

.include $ROOT/benches/driven_codes.inc

.control
set num_threads=1
tran 1n $&tstop

* edge 6 is the first unblanked one, and the pulse runs from its crossing to edge 7
let settled = first_edge + 5.2 * period
let before_edge7 = first_edge + 5.8 * period
meas tran von_v avg v(heat) from=$&settled to=$&before_edge7
.endc

.end
