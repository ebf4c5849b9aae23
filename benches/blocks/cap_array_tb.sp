* cap_array testbench: ramp-node capacitance at the codes that set the bit weights and carries
Vdd vdd 0 {vdd}
Vss vss 0 0

* One slot per code: ramp_rst is high for the first 10 ns while the code changes at 2 ns, then
* Iramp charges the ramp until the next slot. Each slot lets the ramp pass 0.5 V even where
* the capacitors are high.
* codes  0  1  2  3   4  31  32  63  64 127 128 254  255
* start  0 25 55 85 115 145 210 275 375 480 660 840 1170 ns, end 1505 ns
Vrst rst_in 0 pwl(0n {vdd} 10n {vdd} 10.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd}
+ 65n {vdd} 65.1n 0 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0 115n 0 115.1n {vdd} 125n {vdd}
+ 125.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0 210n 0 210.1n {vdd} 220n {vdd} 220.1n 0
+ 275n 0 275.1n {vdd} 285n {vdd} 285.1n 0 375n 0 375.1n {vdd} 385n {vdd} 385.1n 0 480n 0
+ 480.1n {vdd} 490n {vdd} 490.1n 0 660n 0 660.1n {vdd} 670n {vdd} 670.1n 0 840n 0
+ 840.1n {vdd} 850n {vdd} 850.1n 0 1170n 0 1170.1n {vdd} 1180n {vdd} 1180.1n 0)
Ven0 code0 0 pwl(0n 0 27n 0 27.1n {vdd} 57n {vdd} 57.1n 0 87n 0 87.1n {vdd} 117n {vdd} 117.1n 0 147n 0
+ 147.1n {vdd} 212n {vdd} 212.1n 0 277n 0 277.1n {vdd} 377n {vdd} 377.1n 0 482n 0
+ 482.1n {vdd} 662n {vdd} 662.1n 0 1172n 0 1172.1n {vdd})
Ven1 code1 0 pwl(0n 0 57n 0 57.1n {vdd} 117n {vdd} 117.1n 0 147n 0 147.1n {vdd} 212n {vdd} 212.1n 0
+ 277n 0 277.1n {vdd} 377n {vdd} 377.1n 0 482n 0 482.1n {vdd} 662n {vdd} 662.1n 0 842n 0
+ 842.1n {vdd})
Ven2 code2 0 pwl(0n 0 117n 0 117.1n {vdd} 212n {vdd} 212.1n 0 277n 0 277.1n {vdd} 377n {vdd} 377.1n 0
+ 482n 0 482.1n {vdd} 662n {vdd} 662.1n 0 842n 0 842.1n {vdd})
Ven3 code3 0 pwl(0n 0 147n 0 147.1n {vdd} 212n {vdd} 212.1n 0 277n 0 277.1n {vdd} 377n {vdd} 377.1n 0
+ 482n 0 482.1n {vdd} 662n {vdd} 662.1n 0 842n 0 842.1n {vdd})
Ven4 code4 0 pwl(0n 0 147n 0 147.1n {vdd} 212n {vdd} 212.1n 0 277n 0 277.1n {vdd} 377n {vdd} 377.1n 0
+ 482n 0 482.1n {vdd} 662n {vdd} 662.1n 0 842n 0 842.1n {vdd})
Ven5 code5 0 pwl(0n 0 212n 0 212.1n {vdd} 377n {vdd} 377.1n 0 482n 0 482.1n {vdd} 662n {vdd} 662.1n 0
+ 842n 0 842.1n {vdd})
Ven6 code6 0 pwl(0n 0 377n 0 377.1n {vdd} 662n {vdd} 662.1n 0 842n 0 842.1n {vdd})
Ven7 code7 0 pwl(0n 0 662n 0 662.1n {vdd})

* kit buffers
Xb_rst rst_in vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
Xb_en0 code0 vss vss vdd vdd en0 sky130_fd_sc_hd__buf_2
Xb_en1 code1 vss vss vdd vdd en1 sky130_fd_sc_hd__buf_2
Xb_en2 code2 vss vss vdd vdd en2 sky130_fd_sc_hd__buf_2
Xb_en3 code3 vss vss vdd vdd en3 sky130_fd_sc_hd__buf_2
Xb_en4 code4 vss vss vdd vdd en4 sky130_fd_sc_hd__buf_2
Xb_en5 code5 vss vss vdd vdd en5 sky130_fd_sc_hd__buf_2
Xb_en6 code6 vss vss vdd vdd en6 sky130_fd_sc_hd__buf_2
Xb_en7 code7 vss vss vdd vdd en7 sky130_fd_sc_hd__buf_2

* array under test, charged at about the ramp current
Iramp vdd ramp dc 10u
Xarr ramp rst en0 en1 en2 en3 en4 en5 en6 en7 vss cap_array

.control
set num_threads=1
save v(ramp)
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
