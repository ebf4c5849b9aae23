* device characterisation for the reference blocks
Vdd vdd 0 {vdd}
Vd1 d1 0 0.9
XN1 d1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vd2 d2 0 0.9
XN2 d2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.control
set num_threads=1
op
let a = -i(Vd1)
let b = -i(Vd2)
echo "i_nf1 = $&a"
echo "i_nf2 = $&b"
.endc
.end
