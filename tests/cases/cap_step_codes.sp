* cap_step.inc on an ideal array at the codes of benches/blocks/cap_array_tb.sp: 20 fF units,
* a 200 fF pedestal and nK units in bit K
.param n0=1 n1=2 n2=4 n3=8 n4=16 n5=32 n6=64 n7=128
.model sw sw(vt=0.9 vh=0.1 ron=1 roff=1e12)

* slot timing and codes as in the bench
Vrst rst 0 pwl(0n 1.8 10n 1.8 10.1n 0 25n 0 25.1n 1.8 35n 1.8 35.1n 0 55n 0 55.1n 1.8
+ 65n 1.8 65.1n 0 85n 0 85.1n 1.8 95n 1.8 95.1n 0 115n 0 115.1n 1.8 125n 1.8
+ 125.1n 0 145n 0 145.1n 1.8 155n 1.8 155.1n 0 210n 0 210.1n 1.8 220n 1.8 220.1n 0
+ 275n 0 275.1n 1.8 285n 1.8 285.1n 0 375n 0 375.1n 1.8 385n 1.8 385.1n 0 480n 0
+ 480.1n 1.8 490n 1.8 490.1n 0 660n 0 660.1n 1.8 670n 1.8 670.1n 0 840n 0
+ 840.1n 1.8 850n 1.8 850.1n 0 1170n 0 1170.1n 1.8 1180n 1.8 1180.1n 0)
Ven0 en0 0 pwl(0n 0 27n 0 27.1n 1.8 57n 1.8 57.1n 0 87n 0 87.1n 1.8 117n 1.8 117.1n 0 147n 0
+ 147.1n 1.8 212n 1.8 212.1n 0 277n 0 277.1n 1.8 377n 1.8 377.1n 0 482n 0
+ 482.1n 1.8 662n 1.8 662.1n 0 1172n 0 1172.1n 1.8)
Ven1 en1 0 pwl(0n 0 57n 0 57.1n 1.8 117n 1.8 117.1n 0 147n 0 147.1n 1.8 212n 1.8 212.1n 0
+ 277n 0 277.1n 1.8 377n 1.8 377.1n 0 482n 0 482.1n 1.8 662n 1.8 662.1n 0 842n 0
+ 842.1n 1.8)
Ven2 en2 0 pwl(0n 0 117n 0 117.1n 1.8 212n 1.8 212.1n 0 277n 0 277.1n 1.8 377n 1.8 377.1n 0
+ 482n 0 482.1n 1.8 662n 1.8 662.1n 0 842n 0 842.1n 1.8)
Ven3 en3 0 pwl(0n 0 147n 0 147.1n 1.8 212n 1.8 212.1n 0 277n 0 277.1n 1.8 377n 1.8 377.1n 0
+ 482n 0 482.1n 1.8 662n 1.8 662.1n 0 842n 0 842.1n 1.8)
Ven4 en4 0 pwl(0n 0 147n 0 147.1n 1.8 212n 1.8 212.1n 0 277n 0 277.1n 1.8 377n 1.8 377.1n 0
+ 482n 0 482.1n 1.8 662n 1.8 662.1n 0 842n 0 842.1n 1.8)
Ven5 en5 0 pwl(0n 0 212n 0 212.1n 1.8 377n 1.8 377.1n 0 482n 0 482.1n 1.8 662n 1.8 662.1n 0
+ 842n 0 842.1n 1.8)
Ven6 en6 0 pwl(0n 0 377n 0 377.1n 1.8 662n 1.8 662.1n 0 842n 0 842.1n 1.8)
Ven7 en7 0 pwl(0n 0 662n 0 662.1n 1.8)

Iramp vdd ramp dc 10u
Vdd vdd 0 1.8
Srst ramp 0 rst 0 sw
Cp ramp 0 200f
C0 ramp b0 {n0*20f}
S0 b0 0 en0 0 sw
C1 ramp b1 {n1*20f}
S1 b1 0 en1 0 sw
C2 ramp b2 {n2*20f}
S2 b2 0 en2 0 sw
C3 ramp b3 {n3*20f}
S3 b3 0 en3 0 sw
C4 ramp b4 {n4*20f}
S4 b4 0 en4 0 sw
C5 ramp b5 {n5*20f}
S5 b5 0 en5 0 sw
C6 ramp b6 {n6*20f}
S6 b6 0 en6 0 sw
C7 ramp b7 {n7*20f}
S7 b7 0 en7 0 sw

.control
set num_threads=1
tran 0.1n 1505n
let iramp = 10e-6
let codes = vector(13)
let release = vector(13)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 3
let codes[4] = 4
let codes[5] = 31
let codes[6] = 32
let codes[7] = 63
let codes[8] = 64
let codes[9] = 127
let codes[10] = 128
let codes[11] = 254
let codes[12] = 255
let release[0] = 10.1e-9
let release[1] = 35.1e-9
let release[2] = 65.1e-9
let release[3] = 95.1e-9
let release[4] = 125.1e-9
let release[5] = 155.1e-9
let release[6] = 220.1e-9
let release[7] = 285.1e-9
let release[8] = 385.1e-9
let release[9] = 490.1e-9
let release[10] = 670.1e-9
let release[11] = 850.1e-9
let release[12] = 1180.1e-9
.endc

.include $ROOT/benches/cap_step.inc

.end
