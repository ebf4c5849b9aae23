* whole: the whole macro through a reset with the heater on, blank, code alternations and a missing edge
* The logic runs at its routed maximum output delay, the harness's default.

.include $ROOT/benches/whole_sequence.inc

.end
