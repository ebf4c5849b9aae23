* duty_per_period with no lower-half pulse and no turn-on delay from the trim search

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
* Period 1 has no pulse. The heater then comes on 12 ns after tap 2 and stays on to 1 ns after
* tap 4, so the pulse is split at tap 3 itself.
Vvhv vhv 0 5
Vheat heat 0 pwl(0 5 571.95n 5 572.05n 0 1560.95n 0 1561.05n 5 1700n 5)
Rheat heat 0 1k

.csparam period=500n first_edge=50n

.control
set num_threads=1
tran 0.1n 1.7u
let first_period = 1
let last_period = 3
let heater_delay = -1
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
