* heater: heater node while the switch is on, at code 511

* The on-voltage depends on the switch and its gate drive alone, not on the ramp, so this bench
* runs at mid trim with no trim search.

.include $ROOT/benches/harness.spice
.param code_all=511 search_code=511

.control
set num_threads=1
save v(heat)
tran 1n 2.5u
* edge 5 is the first unblanked one; the pulse runs from the crossing near 8 ns to edge 6
meas tran von_v avg v(heat) from=2.15u to=2.45u
.endc

.end
