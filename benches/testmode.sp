* testmode: test-mode count of one heater pulse against its width in tester cycles

.include $ROOT/benches/harness.spice

* After the trim search each code holds two periods from edge 8: 0, 128, 384 and 511 with the
* tester clock on the period clock's edges, then the same four half a tester cycle later. The
* counter is armed 100 ns ahead of each code's first edge. Code 0 after 511 is the hard case: the
* last 511 pulse runs into the first code 0 pulse, so the counter must take the second one.
.param code8=0 code9=0 code10=128 code11=128 code12=384 code13=384 code14=511 code15=511
+ code16=0 code17=0 code18=128 code19=128 code20=384 code21=384 code22=511 code23=511
.param test_mode=1 arm_first={first_edge + 7 * period - 100n} arm_every={2 * period}
.param tclk_shift={tclk_period / 2} tclk_shift_from=5
.csparam arm_first={arm_first} arm_every={arm_every} tclk_period={tclk_period}
.csparam tclk_window={tclk_cycles * tclk_period - tclk_lead}

.control
save v(heat) v(vhv) v(test_sdo) v(test_valid)
let tstop = arm_first + 7 * arm_every + tclk_window
.endc

.include $ROOT/benches/trim_search.inc

.control
let arm_count = 8
.endc

.include $ROOT/benches/count_frame.inc

.end
