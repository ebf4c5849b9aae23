* cap_array testbench: ramp-node capacitance at codes 0, 127, 128 and 255 from the charging time
Vdd vdd 0 {vdd}
Vss vss 0 0

* Four slots, one per code. ramp_rst is high for the first 10 ns of each slot while the code
* changes, then the ramp charges from Iramp until the next slot.
* slot starts: 0, 30, 190 and 350 ns; the transient ends at 640 ns
Vrst rst_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0
+ 190n 0 190.1n {vdd} 200n {vdd} 200.1n 0 350n 0 350.1n {vdd} 360n {vdd} 360.1n 0)
Vlo code_lo 0 pwl(0 0 32n 0 32.1n {vdd} 192n {vdd} 192.1n 0 352n 0 352.1n {vdd})
Vhi code_hi 0 pwl(0 0 192n 0 192.1n {vdd})

* kit buffers
Xb_rst rst_in vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
Xb_en0 code_lo vss vss vdd vdd en0 sky130_fd_sc_hd__buf_2
Xb_en1 code_lo vss vss vdd vdd en1 sky130_fd_sc_hd__buf_2
Xb_en2 code_lo vss vss vdd vdd en2 sky130_fd_sc_hd__buf_2
Xb_en3 code_lo vss vss vdd vdd en3 sky130_fd_sc_hd__buf_2
Xb_en4 code_lo vss vss vdd vdd en4 sky130_fd_sc_hd__buf_2
Xb_en5 code_lo vss vss vdd vdd en5 sky130_fd_sc_hd__buf_2
Xb_en6 code_lo vss vss vdd vdd en6 sky130_fd_sc_hd__buf_2
Xb_en7 code_hi vss vss vdd vdd en7 sky130_fd_sc_hd__buf_2

* array under test, charged at about the ramp current
Iramp vdd ramp dc 10u
Xarr ramp rst en0 en1 en2 en3 en4 en5 en6 en7 vss cap_array

.control
set num_threads=1
save v(ramp)
tran 0.1n 640n
let iramp = 10e-6
let release = vector(4)
let release[0] = 10.1e-9
let release[1] = 40.1e-9
let release[2] = 200.1e-9
let release[3] = 360.1e-9
.endc

.include $ROOT/benches/cap_step.inc

.end
