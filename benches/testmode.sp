* testmode: test-mode count of one heater pulse against its width in tester cycles

.include $ROOT/benches/harness.spice

* The counter is armed eight times, each 30 ns ahead of a clock edge: codes 0, 128, 384 and 511
* with the tester clock on the period clock's edges, then the same four half a tester cycle later.
* A pulse that ends at the next period's tap is shifted out about 90 ns after that edge, so an
* upper-half code is held one period more before the next arming. Code 0 after 511 is the hard
* case: the counter is armed while the last 511 pulse still runs into the first code 0 pulse, so
* it must take the second one.
* The count is judged against the pulse width measured in the same run, so the bench needs no
* trim search, and its codes start at edge 6, the first one after blank, in place of the
* harness's search codes.
* vdd comes first. vhv stays at 0 V until 100 ns after rst_n is released and is up 600 ns later,
* ahead of the first arming. The heater node sits at 0 V until then, so heat_on is high as the
* counter leaves reset and falls when vhv comes up, and every arming follows that start.
.param code6=0 code7=128 code8=384 code9=384 code10=511 code11=511 code12=0 code13=0
+ code14=128 code15=384 code16=384 code17=511 code18=511
.func edge(k) {first_edge + (k - 1) * period}
.param vhv_from=0 vhv_start=111n
.param test_mode=1 tclk_lead=10n arm_lead=30n frame=100n tclk_shift={tclk_period / 2}
.param arm1={edge(6) - arm_lead} arm2={edge(7) - arm_lead} arm3={edge(8) - arm_lead}
+ arm4={edge(10) - arm_lead} arm5={edge(12) - arm_lead} arm6={edge(14) - arm_lead}
+ arm7={edge(15) - arm_lead} arm8={edge(17) - arm_lead}
.param window_end1={edge(6) + frame} window_end2={edge(7) + period / 4 + frame}
+ window_end3={edge(9) + frame} window_end4={edge(11) + frame} window_end5={edge(13) + frame}
+ window_end6={edge(14) + period / 4 + frame} window_end7={edge(16) + frame}
+ window_end8={edge(18) + frame}
.param tclk_start1={arm1 - tclk_lead} tclk_start2={arm2 - tclk_lead} tclk_start3={arm3 - tclk_lead}
+ tclk_start4={arm4 - tclk_lead} tclk_start5={arm5 - tclk_lead + tclk_shift}
+ tclk_start6={arm6 - tclk_lead + tclk_shift} tclk_start7={arm7 - tclk_lead + tclk_shift}
+ tclk_start8={arm8 - tclk_lead + tclk_shift}
.param tclk_cycles1={floor((window_end1 - tclk_start1) / tclk_period) + 1}
+ tclk_cycles2={floor((window_end2 - tclk_start2) / tclk_period) + 1}
+ tclk_cycles3={floor((window_end3 - tclk_start3) / tclk_period) + 1}
+ tclk_cycles4={floor((window_end4 - tclk_start4) / tclk_period) + 1}
+ tclk_cycles5={floor((window_end5 - tclk_start5) / tclk_period) + 1}
+ tclk_cycles6={floor((window_end6 - tclk_start6) / tclk_period) + 1}
+ tclk_cycles7={floor((window_end7 - tclk_start7) / tclk_period) + 1}
+ tclk_cycles8={floor((window_end8 - tclk_start8) / tclk_period) + 1}
.csparam arm1={arm1} arm2={arm2} arm3={arm3} arm4={arm4} arm5={arm5} arm6={arm6} arm7={arm7}
.csparam arm8={arm8} tclk_period={tclk_period}
.csparam window_end1={window_end1} window_end2={window_end2} window_end3={window_end3}
.csparam window_end4={window_end4} window_end5={window_end5} window_end6={window_end6}
.csparam window_end7={window_end7} window_end8={window_end8}

.control
set num_threads=1
save v(heat) v(vhv) v(test_sdo) v(test_valid) v(heat_on) v(rst_n)
let tstop = window_end8 + 5e-9
.endc

.include $ROOT/benches/driven_codes.inc

.control
set num_threads=1
tran 1n $&tstop
let arm_count = 8

* heat_on must be high at the release and fall before the first arming
let setup_error = 0
meas tran release when v(rst_n)=$&logic_half rise=1
meas tran sense_at_release find v(heat_on) at=$&release
let sense_fall = -1
meas tran sense_fall when v(heat_on)=$&logic_half fall=1 from=$&release
if (sense_at_release lt logic_half) or (sense_fall lt release) or (sense_fall gt arm1)
  echo "Error: heat_on is not high at the release of rst_n or does not fall before the first arming"
  let setup_error = 255
end
let sense_fall_ns = sense_fall * 1e9
echo "heat_on falls at $&sense_fall_ns ns"
.endc

.include $ROOT/benches/count_frame.inc

.end
