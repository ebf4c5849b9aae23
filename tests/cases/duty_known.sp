* duty_per_period on a known heater waveform: 10, 0, 60, 99.7 and 20 percent in periods 1 to 5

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
* Lower-half pulses start 2 ns after their tap and upper-half pulses end 2.5 ns after the next
* one. Period 1 is 50 ns, period 2 has no pulse, period 3 ends at its own edge 2.5 ns after tap
* 4, and period 4 runs on into the 100 ns lower-half pulse of period 5, so it is split at tap 5
* plus 2 ns.
Vvhv vhv 0 5
Vheat heat 0 pwl(0 5 61.95n 5 62.05n 0 111.95n 0 112.05n 5
+ 1262.45n 5 1262.55n 0 1562.45n 0 1562.55n 5
+ 1563.45n 5 1563.55n 0 2161.95n 0 2162.05n 5 2700n 5)
Rheat heat 0 1k

.csparam period=500n first_edge=50n

.control
set num_threads=1
tran 0.1n 2.7u
let first_period = 1
let last_period = 5
let heater_delay = 2e-9
.endc

.include $ROOT/benches/duty_per_period.inc

.control
let k = 0
while k lt 5
  let value = duty_pct[k]
  echo "duty $&k = $&value"
  let k = k + 1
end
.endc

.end
