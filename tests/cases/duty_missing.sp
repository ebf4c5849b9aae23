* duty_per_period with no heater node: it must fail

* onset tap 10 ns after each clock edge (edges at 50 ns + k x 500 ns)
.subckt pulse_stub
Vonset onset 0 pulse(0 1.8 59.95n 0.1n 0.1n 100n 500n)
Ronset onset 0 1k
.ends
.subckt core_stub
Xpulse pulse_stub
.ends
Xcore core_stub

Vvhv vhv 0 5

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
