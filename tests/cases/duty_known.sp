* duty_per_period on a known heater waveform: 10, 60, 0 and 100 percent in periods 1 to 4

* onset tap 10 ns after each clock edge (edges at 50 ns + k x 500 ns)
.subckt pulse_stub
Vonset onset 0 pulse(0 1.8 59.95n 0.1n 0.1n 100n 500n)
Ronset onset 0 1k
.ends
.subckt core_stub
Xpulse pulse_stub
.ends
Xcore core_stub

* heater node low while on: 50 ns, 300 ns, none, and on through window 4
Vvhv vhv 0 5
Vheat heat 0 pwl(0 5 63n 5 63.1n 0 113n 0 113.1n 5
+ 563n 5 563.1n 0 863n 0 863.1n 5
+ 1562n 5 1562.1n 0 2070n 0 2070.1n 5 2100n 5)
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
