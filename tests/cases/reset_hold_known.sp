* reset_hold on a known heater waveform: off 3.55 ns after the reset, 4.005% on while it is held

* rst_n falls through 0.9 V at 1000.5 ns and rises through it at 4000.5 ns
Vrst rst_n 0 pwl(0 1.8 1000n 1.8 1001n 0 4000n 0 4001n 1.8)
Rrst rst_n 0 1k

* heater node low while on
* On from 500 ns to 4.05 ns past the reset's edge at 1000.5 ns, then 30 ns and 90 ns of glitches
* in the hold, 120 ns out of 2996.45 ns, and a pulse after the release that must not count.
Vvhv vhv 0 5
Vheat heat 0 pwl(0 5 499.95n 5 500.05n 0 1004n 0 1004.1n 5
+ 1999.95n 5 2000.05n 0 2029.95n 0 2030.05n 5
+ 2999.95n 5 3000.05n 0 3089.95n 0 3090.05n 5
+ 4099.95n 5 4100.05n 0 4199.95n 0 4200.05n 5 4500n 5)
Rheat heat 0 1k

.csparam logic_half=0.9

.control
set num_threads=1
tran 0.1n 4.5u
let reset_from = 900e-9
.endc

.include $ROOT/benches/reset_hold.inc

.control
echo "reset_off_ns = $&reset_off_ns"
echo "reset_duty_pct = $&reset_duty_pct"
.endc

.end
