* cap_step.inc on an ideal array: 20 fF units, a 200 fF pedestal and n7 units in bit 7
.param n7=128
.model sw sw(vt=0.9 vh=0.1 ron=1 roff=1e12)

* four slots, at codes 0, 127, 128 and 255
Vdd vdd 0 1.8
Vrst rst 0 pwl(0 1.8 10n 1.8 10.1n 0 30n 0 30.1n 1.8 40n 1.8 40.1n 0
+ 190n 0 190.1n 1.8 200n 1.8 200.1n 0 350n 0 350.1n 1.8 360n 1.8 360.1n 0)
Vlo code_lo 0 pwl(0 0 32n 0 32.1n 1.8 192n 1.8 192.1n 0 352n 0 352.1n 1.8)
Vhi code_hi 0 pwl(0 0 192n 0 192.1n 1.8)

Iramp vdd ramp dc 10u
Srst ramp 0 rst 0 sw
Cp ramp 0 200f
C0 ramp b0 20f
C1 ramp b1 40f
C2 ramp b2 80f
C3 ramp b3 160f
C4 ramp b4 320f
C5 ramp b5 640f
C6 ramp b6 1280f
C7 ramp b7 {n7*20f}
S0 b0 0 code_lo 0 sw
S1 b1 0 code_lo 0 sw
S2 b2 0 code_lo 0 sw
S3 b3 0 code_lo 0 sw
S4 b4 0 code_lo 0 sw
S5 b5 0 code_lo 0 sw
S6 b6 0 code_lo 0 sw
S7 b7 0 code_hi 0 sw

.control
set num_threads=1
tran 0.1n 640n
let iramp = 10e-6
let codes = vector(4)
let codes[1] = 127
let codes[2] = 128
let codes[3] = 255
let release = vector(4)
let release[0] = 10.1e-9
let release[1] = 40.1e-9
let release[2] = 200.1e-9
let release[3] = 360.1e-9
.endc

.include $ROOT/benches/cap_step.inc

.end
