* duty_per_period across a change from the lower to the upper half: codes 255, 256 and 256

* onset tap 10 ns after each clock edge (edges at 50 ns + k x 500 ns)
.subckt pulse_stub
Vonset onset 0 pulse(0 1.8 59.95n 0.1n 0.1n 100n 500n)
Ronset onset 0 1k
.ends
.subckt core_stub
Xpulse pulse_stub
.ends
Xcore core_stub

* heater node low while on
* Period 1 (255) runs 249 ns from 2 ns after its tap. Periods 2 and 3 (256) run 250 ns from
* their crossings to 2.5 ns after the next tap, so each tail lies past the next tap.
Vvhv vhv 0 5
Vheat heat 0 pwl(0 5 61.95n 5 62.05n 0 310.95n 0 311.05n 5
+ 812.45n 5 812.55n 0 1062.45n 0 1062.55n 5
+ 1312.45n 5 1312.55n 0 1562.45n 0 1562.55n 5 1700n 5)
Rheat heat 0 1k

.csparam period=500n first_edge=50n

.control
set num_threads=1
tran 0.1n 1.7u
let first_period = 1
let last_period = 3
let heater_delay = 2e-9
.endc

.include $ROOT/benches/duty_per_period.inc

.control
let k = 0
while k lt 3
  let value = duty_pct[k]
  echo "duty $&k = $&value"
  let k = k + 1
end
.endc

.end
