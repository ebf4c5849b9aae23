* tauheat core: the analog blocks of one channel and the logic output buffers

.subckt tauheat_core clk rst_n l_en0 l_en1 l_en2 l_en3 l_en4 l_en5 l_en6 l_en7 l_invert l_blank
+ l_phase trim0 trim1 trim2 trim3 trim4 heat heat_on vdd vhv vss pgnd

* logic outputs into the analog blocks
Xb_en0 l_en0 vss vss vdd vdd en0 sky130_fd_sc_hd__buf_2
Xb_en1 l_en1 vss vss vdd vdd en1 sky130_fd_sc_hd__buf_2
Xb_en2 l_en2 vss vss vdd vdd en2 sky130_fd_sc_hd__buf_2
Xb_en3 l_en3 vss vss vdd vdd en3 sky130_fd_sc_hd__buf_2
Xb_en4 l_en4 vss vss vdd vdd en4 sky130_fd_sc_hd__buf_2
Xb_en5 l_en5 vss vss vdd vdd en5 sky130_fd_sc_hd__buf_2
Xb_en6 l_en6 vss vss vdd vdd en6 sky130_fd_sc_hd__buf_2
Xb_en7 l_en7 vss vss vdd vdd en7 sky130_fd_sc_hd__buf_2
Xb_invert l_invert vss vss vdd vdd invert sky130_fd_sc_hd__buf_2
Xb_blank l_blank vss vss vdd vdd blank sky130_fd_sc_hd__buf_2
Xb_phase l_phase vss vss vdd vdd phase sky130_fd_sc_hd__buf_2

* reset for the reference capacitors
Xi_rst rst_n vss vss vdd vdd ref_rst sky130_fd_sc_hd__inv_2

* ramp, threshold and crossing
Xsource iramp iref ionset ramp_rst trim0 trim1 trim2 trim3 trim4 ibias ibias_onset vdd vss ramp_source
Xarray iramp ramp_rst en0 en1 en2 en3 en4 en5 en6 en7 vss cap_array
Xref iref vth phase settle ref_rst vdd vss period_ref
Xcomp iramp vth done ibias vdd vss ramp_rst comparator

* onset replica
Xonset ionset onset_rst vss onset_ramp
Xcomp_onset ionset vth onset_cmp ibias_onset vdd vss onset_rst comparator

* pulse and output
Xpulse clk done onset_cmp invert blank rst_n settle ramp_rst onset_rst pwm vdd vss pulse_former
Xshift pwm gate_hv vdd vhv vss level_shifter
Xswitch gate_hv heat heat_on vdd vhv vss pgnd heater_switch

.ends tauheat_core
