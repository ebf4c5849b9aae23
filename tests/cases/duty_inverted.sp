* duty_per_period on an inverted heater waveform: the heater is on while the node is high

* onset tap 10 ns after each clock edge (edges at 50 ns + k x 500 ns)
.subckt pulse_stub
Vonset onset 0 pulse(0 1.8 59.95n 0.1n 0.1n 100n 500n)
Ronset onset 0 1k
.ends
.subckt core_stub
Xpulse pulse_stub
.ends
Xcore core_stub

* the same times with the polarity swapped
Vvhv vhv 0 5
Vheat heat 0 pwl(0 0 63n 0 63.1n 5 113n 5 113.1n 0
+ 563n 0 563.1n 5 863n 5 863.1n 0
+ 1562n 0 1562.1n 5 2070n 5 2070.1n 0 2100n 0)
Rheat heat 0 1k

.control
set num_threads=1
tran 0.1n 2.1u
let first_period = 1
let last_period = 4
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
