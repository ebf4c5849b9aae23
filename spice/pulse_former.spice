* pulse_former: delay line, crossing flag and pulse latch
.subckt pulse_former clk done onset_cmp invert blank rst_n settle ramp_rst onset_rst pwm vdd vss

* clock buffer
Xck clk vss vss vdd vdd tap0 sky130_fd_sc_hd__clkbuf_2

* delay line
* dlygate4sd3 is about 0.35 ns each at tt. Settle must rise well after the logic has moved phase
* (1.5 ns in the benches), so it starts eight cells down, near 3.5 ns, and seven more cells give
* the discharge. The second group starts from an and2 with tap0, so the falling clock edge clears
* both groups side by side. Only rising edges are timed.
Xd1 tap0 vss vss vdd vdd tap1 sky130_fd_sc_hd__dlygate4sd3_1
Xd2 tap1 vss vss vdd vdd tap2 sky130_fd_sc_hd__dlygate4sd3_1
Xd3 tap2 vss vss vdd vdd tap3 sky130_fd_sc_hd__dlygate4sd3_1
Xd4 tap3 vss vss vdd vdd tap4 sky130_fd_sc_hd__dlygate4sd3_1
Xd5 tap4 vss vss vdd vdd tap5 sky130_fd_sc_hd__dlygate4sd3_1
Xd6 tap5 vss vss vdd vdd tap6 sky130_fd_sc_hd__dlygate4sd3_1
Xd7 tap6 vss vss vdd vdd tap7 sky130_fd_sc_hd__dlygate4sd3_1
Xd8 tap7 vss vss vdd vdd tap8 sky130_fd_sc_hd__dlygate4sd3_1
Xg9 tap8 tap0 vss vss vdd vdd line8 sky130_fd_sc_hd__and2_1
Xd9 line8 vss vss vdd vdd tap9 sky130_fd_sc_hd__dlygate4sd3_1
Xd10 tap9 vss vss vdd vdd tap10 sky130_fd_sc_hd__dlygate4sd3_1
Xd11 tap10 vss vss vdd vdd tap11 sky130_fd_sc_hd__dlygate4sd3_1
Xd12 tap11 vss vss vdd vdd tap12 sky130_fd_sc_hd__dlygate4sd3_1
Xd13 tap12 vss vss vdd vdd tap13 sky130_fd_sc_hd__dlygate4sd3_1
Xd14 tap13 vss vss vdd vdd tap14 sky130_fd_sc_hd__dlygate4sd3_1
Xd15 tap14 vss vss vdd vdd tap15 sky130_fd_sc_hd__dlygate4sd3_1

* settle pulse
* tap0 in the gate holds settle low while the groups clear, whatever order tap8 and tap15 fall in
Xi_end tap15 vss vss vdd vdd end_n sky130_fd_sc_hd__inv_1
Xn_settle tap8 end_n tap0 vss vss vdd vdd settle_n sky130_fd_sc_hd__nand3_1
* drives the period_ref gates and the ramp reset gate
Xi_settle settle_n vss vss vdd vdd settle sky130_fd_sc_hd__inv_2
* onset from the replica ramp's comparator, a node of its own so that the benches can measure it
Xb_onset onset_cmp vss vss vdd vdd onset sky130_fd_sc_hd__buf_2
* blank for the ramp resets, taken at the rise of settle
* blank falls about 2 ns ahead of settle, so the ramp resets would drop for that long at the first
* live edge. The comparators' gates then left the threshold and came back with charge that moved
* it by 0.4%, and the first live pulse came out about a code short. blank must reach this flip-flop
* before settle rises, as phase must reach period_ref, or the ramps stay held one period more.
XS settle blank rst_n vss vss vdd vdd blank_settled sky130_fd_sc_hd__dfstp_1

* the replica is reset from settle to the release and from its crossing to the next settle
* Held in reset through blank too, because its comparator stores its offset only in a reset longer
* than about 8 ns. At power-up the store starts empty, the output sits high, no onset edge comes to
* set led, and settle alone is too short to ever fill it.
Xo_onset settle led blank_settled vss vss vdd vdd onset_rst sky130_fd_sc_hd__or3_1

* crossing flag and onset flag, both cleared by settle
* Done clocks the flag, so only its first rising edge after the release counts and a level that
* stays high cannot end the next period's pulse.
XF done vdd settle_n vss vss vdd vdd crossed sky130_fd_sc_hd__dfrtp_1
XL onset vdd settle_n vss vss vdd vdd led sky130_fd_sc_hd__dfrtp_1

* invert and blank taken at the onset
* An inverted pulse runs on to the next onset, so both are held from onset to onset and a change of
* invert or blank at the clock edge cannot cut or stretch the pulse in flight.
XI onset invert rst_n vss vss vdd vdd invert_held sky130_fd_sc_hd__dfrtp_1
XB onset blank rst_n vss vss vdd vdd blank_held sky130_fd_sc_hd__dfstp_1

* pulse
Xa_on crossed led vss vss vdd vdd on sky130_fd_sc_hd__and2b_1
Xx_on invert_held on vss vss vdd vdd pulse sky130_fd_sc_hd__xor2_1
Xi_rst rst_n vss vss vdd vdd rst sky130_fd_sc_hd__inv_1
Xn_enable blank blank_held rst vss vss vdd vdd enable sky130_fd_sc_hd__nor3_1
Xa_pwm pulse enable vss vss vdd vdd pwm sky130_fd_sc_hd__and2_1

* ramp reset from the crossing to the next release
* or3_4 drives the 20 um reset switch and the steering inverter
Xo_reset crossed settle blank_settled vss vss vdd vdd ramp_rst sky130_fd_sc_hd__or3_4

* wire estimates
Cw_pwm pwm vss 5f
Cw_ramp_rst ramp_rst vss 10f
Cw_settle settle vss 10f
Cw_onset_rst onset_rst vss 5f
.ends pulse_former
