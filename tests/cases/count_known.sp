* count_frame on known heater pulses and frames, two armings

* Armings at 100 ns and 1100 ns. A pulse already in flight at the first arming must be skipped,
* each counted pulse has the heater node low for width0 and width1, and each frame carries
* count0 and count1 MSB first, 300 ns after the start of its pulse.
.param tclk=5n
.param width0=62.5n count0=10 width1=100n count1=19 valid1=1
.func bit(c, b) {floor(c / pow(2, b)) - 2 * floor(c / pow(2, b + 1))}

* heater
Vvhv vhv 0 5
Vheat heat 0 pwl(0 5 90n 5 90.1n 0 110n 0 110.1n 5
+ 200n 5 200.1n 0 {200n + width0} 0 {200.1n + width0} 5
+ 1200n 5 1200.1n 0 {1200n + width1} 0 {1200.1n + width1} 5 2000n 5)
Rheat heat 0 1k

* frames
Vvalid test_valid 0 pwl(0 0 500n 0 500.1n 1.8 540n 1.8 540.1n 0
+ 1500n 0 1500.1n {1.8 * valid1} 1540n {1.8 * valid1} 1540.1n 0)
Rvalid test_valid 0 1k
Vsdo_0_0 sdo_0_0 0 pulse(0 {1.8 * bit(count0, 7)} {500n + 0 * tclk} 0.1n 0.1n {tclk - 0.2n} 1)
Vsdo_0_1 sdo_0_1 sdo_0_0 pulse(0 {1.8 * bit(count0, 6)} {500n + 1 * tclk} 0.1n 0.1n {tclk - 0.2n} 1)
Vsdo_0_2 sdo_0_2 sdo_0_1 pulse(0 {1.8 * bit(count0, 5)} {500n + 2 * tclk} 0.1n 0.1n {tclk - 0.2n} 1)
Vsdo_0_3 sdo_0_3 sdo_0_2 pulse(0 {1.8 * bit(count0, 4)} {500n + 3 * tclk} 0.1n 0.1n {tclk - 0.2n} 1)
Vsdo_0_4 sdo_0_4 sdo_0_3 pulse(0 {1.8 * bit(count0, 3)} {500n + 4 * tclk} 0.1n 0.1n {tclk - 0.2n} 1)
Vsdo_0_5 sdo_0_5 sdo_0_4 pulse(0 {1.8 * bit(count0, 2)} {500n + 5 * tclk} 0.1n 0.1n {tclk - 0.2n} 1)
Vsdo_0_6 sdo_0_6 sdo_0_5 pulse(0 {1.8 * bit(count0, 1)} {500n + 6 * tclk} 0.1n 0.1n {tclk - 0.2n} 1)
Vsdo_0_7 sdo_0_7 sdo_0_6 pulse(0 {1.8 * bit(count0, 0)} {500n + 7 * tclk} 0.1n 0.1n {tclk - 0.2n} 1)
Vsdo_1_0 sdo_1_0 sdo_0_7 pulse(0 {1.8 * valid1 * bit(count1, 7)} {1500n + 0 * tclk} 0.1n 0.1n {tclk - 0.2n} 1)
Vsdo_1_1 sdo_1_1 sdo_1_0 pulse(0 {1.8 * valid1 * bit(count1, 6)} {1500n + 1 * tclk} 0.1n 0.1n {tclk - 0.2n} 1)
Vsdo_1_2 sdo_1_2 sdo_1_1 pulse(0 {1.8 * valid1 * bit(count1, 5)} {1500n + 2 * tclk} 0.1n 0.1n {tclk - 0.2n} 1)
Vsdo_1_3 sdo_1_3 sdo_1_2 pulse(0 {1.8 * valid1 * bit(count1, 4)} {1500n + 3 * tclk} 0.1n 0.1n {tclk - 0.2n} 1)
Vsdo_1_4 sdo_1_4 sdo_1_3 pulse(0 {1.8 * valid1 * bit(count1, 3)} {1500n + 4 * tclk} 0.1n 0.1n {tclk - 0.2n} 1)
Vsdo_1_5 sdo_1_5 sdo_1_4 pulse(0 {1.8 * valid1 * bit(count1, 2)} {1500n + 5 * tclk} 0.1n 0.1n {tclk - 0.2n} 1)
Vsdo_1_6 sdo_1_6 sdo_1_5 pulse(0 {1.8 * valid1 * bit(count1, 1)} {1500n + 6 * tclk} 0.1n 0.1n {tclk - 0.2n} 1)
Vsdo_1_7 test_sdo sdo_1_6 pulse(0 {1.8 * valid1 * bit(count1, 0)} {1500n + 7 * tclk} 0.1n 0.1n {tclk - 0.2n} 1)
Rsdo test_sdo 0 1k

.csparam arm1=100n arm2=1100n window_end1=840n window_end2=1840n tclk_period={tclk}

.control
set num_threads=1
tran 0.1n 2u
let arm_count = 2
let setup_error = 0
.endc

.include $ROOT/benches/count_frame.inc

.end
