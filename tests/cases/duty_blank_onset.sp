* duty_per_period with no onset in the first two periods, as while the heater is blanked

* onset tap 10 ns after each clock edge from edge 3 on (edges at 50 ns + k x 500 ns)
.subckt pulse_stub
Vonset onset 0 pulse(0 1.8 1059.95n 0.1n 0.1n 100n 500n)
Ronset onset 0 1k
.ends
.subckt core_stub
Xpulse pulse_stub
.ends
Xcore core_stub

* heater node low while on
* Periods 1 and 2 are blank. Period 3 runs 100 ns and period 4 runs 50 ns, each from 2 ns
* after its tap.
Vvhv vhv 0 5
Vheat heat 0 pwl(0 5 1061.95n 5 1062.05n 0 1161.95n 0 1162.05n 5
+ 1561.95n 5 1562.05n 0 1611.95n 0 1612.05n 5 2100n 5)
Rheat heat 0 1k

.csparam period=500n first_edge=50n

.control
set num_threads=1
tran 0.1n 2.1u
let first_period = 1
let last_period = 4
let heater_delay = 2e-9
.endc

.include $ROOT/benches/duty_per_period.inc

.control
let k = 0
while k lt 4
  let value = duty_pct[k]
  echo "duty $&k = $&value"
  let k = k + 1
end
.endc

.end
