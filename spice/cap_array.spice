* cap_array: binary-weighted MIM ramp capacitor, bottom-plate switches and ramp reset
.subckt cap_array ramp ramp_rst en0 en1 en2 en3 en4 en5 en6 en7 vss

* ramp reset
* R_on about 41 ohm, so 5.1 pF falls from 1.4 V to 1 mV in about 2 ns
XMrst ramp ramp_rst vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* bottom-plate switches
* Bits 4 to 7 are split into slices of 16 units, one per layout column, each with its own
* bottom-plate net, so no bottom-plate wire runs beside another bit's. 0.11 um per unit gives
* R*C of about 0.15 ns per bit at tt, minimum width below bit 2. A slice's two fingers share
* their drain, to keep the code-0 load small.
XMsw0 bp0 en0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw1 bp1 en1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw2 bp2 en2 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 nf=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
XMsw3 bp3 en3 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 nf=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
XMsw4 bp4 en4 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 nf=2 ad=0.2552 as=0.5104 pd=2.34 ps=4.68
XMsw5_0 bp5_0 en5 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 nf=2 ad=0.2552 as=0.5104 pd=2.34 ps=4.68
XMsw5_1 bp5_1 en5 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 nf=2 ad=0.2552 as=0.5104 pd=2.34 ps=4.68
XMsw6_0 bp6_0 en6 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 nf=2 ad=0.2552 as=0.5104 pd=2.34 ps=4.68
XMsw6_1 bp6_1 en6 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 nf=2 ad=0.2552 as=0.5104 pd=2.34 ps=4.68
XMsw6_2 bp6_2 en6 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 nf=2 ad=0.2552 as=0.5104 pd=2.34 ps=4.68
XMsw6_3 bp6_3 en6 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 nf=2 ad=0.2552 as=0.5104 pd=2.34 ps=4.68
XMsw7_0 bp7_0 en7 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 nf=2 ad=0.2552 as=0.5104 pd=2.34 ps=4.68
XMsw7_1 bp7_1 en7 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 nf=2 ad=0.2552 as=0.5104 pd=2.34 ps=4.68
XMsw7_2 bp7_2 en7 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 nf=2 ad=0.2552 as=0.5104 pd=2.34 ps=4.68
XMsw7_3 bp7_3 en7 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 nf=2 ad=0.2552 as=0.5104 pd=2.34 ps=4.68
XMsw7_4 bp7_4 en7 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 nf=2 ad=0.2552 as=0.5104 pd=2.34 ps=4.68
XMsw7_5 bp7_5 en7 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 nf=2 ad=0.2552 as=0.5104 pd=2.34 ps=4.68
XMsw7_6 bp7_6 en7 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 nf=2 ad=0.2552 as=0.5104 pd=2.34 ps=4.68
XMsw7_7 bp7_7 en7 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 nf=2 ad=0.2552 as=0.5104 pd=2.34 ps=4.68

* ramp load to vss, two units in the top dummy row
XCp0 ramp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCp1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* unit capacitors
* 3 x 3 um is 19.96 fF at tt. c0 is the top plate (capm, met4) on the ramp, c1 the met3 bottom plate.
* Plate-to-substrate and wiring loads come from the extracted layout (scripts/draw_cap_array.py).

* bit 0
XC0_0 ramp bp0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bit 1
XC1_0 ramp bp1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC1_1 ramp bp1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bit 2
XC2_0 ramp bp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2_1 ramp bp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2_2 ramp bp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2_3 ramp bp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bit 3
XC3_0 ramp bp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3_1 ramp bp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3_2 ramp bp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3_3 ramp bp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3_4 ramp bp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3_5 ramp bp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3_6 ramp bp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3_7 ramp bp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bit 4
XC4_0 ramp bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_1 ramp bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_2 ramp bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_3 ramp bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_4 ramp bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_5 ramp bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_6 ramp bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_7 ramp bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_8 ramp bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_9 ramp bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_10 ramp bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_11 ramp bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_12 ramp bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_13 ramp bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_14 ramp bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_15 ramp bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bit 5
XC5_0 ramp bp5_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_1 ramp bp5_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_2 ramp bp5_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_3 ramp bp5_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_4 ramp bp5_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_5 ramp bp5_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_6 ramp bp5_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_7 ramp bp5_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_8 ramp bp5_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_9 ramp bp5_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_10 ramp bp5_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_11 ramp bp5_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_12 ramp bp5_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_13 ramp bp5_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_14 ramp bp5_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_15 ramp bp5_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_16 ramp bp5_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_17 ramp bp5_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_18 ramp bp5_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_19 ramp bp5_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_20 ramp bp5_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_21 ramp bp5_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_22 ramp bp5_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_23 ramp bp5_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_24 ramp bp5_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_25 ramp bp5_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_26 ramp bp5_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_27 ramp bp5_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_28 ramp bp5_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_29 ramp bp5_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_30 ramp bp5_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_31 ramp bp5_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bit 6
XC6_0 ramp bp6_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_1 ramp bp6_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_2 ramp bp6_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_3 ramp bp6_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_4 ramp bp6_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_5 ramp bp6_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_6 ramp bp6_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_7 ramp bp6_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_8 ramp bp6_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_9 ramp bp6_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_10 ramp bp6_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_11 ramp bp6_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_12 ramp bp6_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_13 ramp bp6_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_14 ramp bp6_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_15 ramp bp6_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_16 ramp bp6_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_17 ramp bp6_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_18 ramp bp6_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_19 ramp bp6_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_20 ramp bp6_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_21 ramp bp6_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_22 ramp bp6_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_23 ramp bp6_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_24 ramp bp6_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_25 ramp bp6_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_26 ramp bp6_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_27 ramp bp6_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_28 ramp bp6_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_29 ramp bp6_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_30 ramp bp6_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_31 ramp bp6_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_32 ramp bp6_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_33 ramp bp6_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_34 ramp bp6_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_35 ramp bp6_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_36 ramp bp6_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_37 ramp bp6_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_38 ramp bp6_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_39 ramp bp6_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_40 ramp bp6_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_41 ramp bp6_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_42 ramp bp6_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_43 ramp bp6_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_44 ramp bp6_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_45 ramp bp6_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_46 ramp bp6_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_47 ramp bp6_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_48 ramp bp6_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_49 ramp bp6_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_50 ramp bp6_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_51 ramp bp6_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_52 ramp bp6_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_53 ramp bp6_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_54 ramp bp6_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_55 ramp bp6_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_56 ramp bp6_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_57 ramp bp6_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_58 ramp bp6_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_59 ramp bp6_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_60 ramp bp6_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_61 ramp bp6_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_62 ramp bp6_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_63 ramp bp6_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bit 7
XC7_0 ramp bp7_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_1 ramp bp7_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_2 ramp bp7_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_3 ramp bp7_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_4 ramp bp7_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_5 ramp bp7_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_6 ramp bp7_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_7 ramp bp7_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_8 ramp bp7_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_9 ramp bp7_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_10 ramp bp7_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_11 ramp bp7_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_12 ramp bp7_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_13 ramp bp7_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_14 ramp bp7_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_15 ramp bp7_0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_16 ramp bp7_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_17 ramp bp7_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_18 ramp bp7_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_19 ramp bp7_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_20 ramp bp7_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_21 ramp bp7_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_22 ramp bp7_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_23 ramp bp7_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_24 ramp bp7_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_25 ramp bp7_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_26 ramp bp7_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_27 ramp bp7_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_28 ramp bp7_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_29 ramp bp7_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_30 ramp bp7_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_31 ramp bp7_1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_32 ramp bp7_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_33 ramp bp7_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_34 ramp bp7_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_35 ramp bp7_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_36 ramp bp7_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_37 ramp bp7_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_38 ramp bp7_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_39 ramp bp7_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_40 ramp bp7_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_41 ramp bp7_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_42 ramp bp7_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_43 ramp bp7_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_44 ramp bp7_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_45 ramp bp7_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_46 ramp bp7_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_47 ramp bp7_2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_48 ramp bp7_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_49 ramp bp7_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_50 ramp bp7_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_51 ramp bp7_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_52 ramp bp7_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_53 ramp bp7_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_54 ramp bp7_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_55 ramp bp7_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_56 ramp bp7_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_57 ramp bp7_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_58 ramp bp7_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_59 ramp bp7_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_60 ramp bp7_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_61 ramp bp7_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_62 ramp bp7_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_63 ramp bp7_3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_64 ramp bp7_4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_65 ramp bp7_4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_66 ramp bp7_4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_67 ramp bp7_4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_68 ramp bp7_4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_69 ramp bp7_4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_70 ramp bp7_4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_71 ramp bp7_4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_72 ramp bp7_4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_73 ramp bp7_4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_74 ramp bp7_4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_75 ramp bp7_4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_76 ramp bp7_4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_77 ramp bp7_4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_78 ramp bp7_4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_79 ramp bp7_4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_80 ramp bp7_5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_81 ramp bp7_5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_82 ramp bp7_5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_83 ramp bp7_5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_84 ramp bp7_5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_85 ramp bp7_5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_86 ramp bp7_5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_87 ramp bp7_5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_88 ramp bp7_5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_89 ramp bp7_5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_90 ramp bp7_5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_91 ramp bp7_5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_92 ramp bp7_5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_93 ramp bp7_5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_94 ramp bp7_5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_95 ramp bp7_5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_96 ramp bp7_6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_97 ramp bp7_6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_98 ramp bp7_6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_99 ramp bp7_6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_100 ramp bp7_6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_101 ramp bp7_6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_102 ramp bp7_6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_103 ramp bp7_6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_104 ramp bp7_6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_105 ramp bp7_6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_106 ramp bp7_6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_107 ramp bp7_6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_108 ramp bp7_6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_109 ramp bp7_6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_110 ramp bp7_6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_111 ramp bp7_6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_112 ramp bp7_7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_113 ramp bp7_7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_114 ramp bp7_7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_115 ramp bp7_7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_116 ramp bp7_7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_117 ramp bp7_7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_118 ramp bp7_7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_119 ramp bp7_7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_120 ramp bp7_7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_121 ramp bp7_7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_122 ramp bp7_7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_123 ramp bp7_7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_124 ramp bp7_7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_125 ramp bp7_7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_126 ramp bp7_7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_127 ramp bp7_7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends cap_array
