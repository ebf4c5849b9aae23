# The logic through the stock flow

The logic of tauheat is one top, `tauheat_digital` (rtl/tauheat_digital.sv), which holds the
period control (`tauheat_ctrl`) and the test counter (`tauheat_count`). The d_cosim wrapper of the
benches and the real-number model (model/tauheat_model.sv) instantiate this top, so the
transistor benches, the logic bench and the layout see the same logic.
We take it through ORFS on sky130hd with flow/config.mk and flow/tauheat_digital.sdc, and the flow
bench (`python3 scripts/flow.py`, or `make flow` by hand into build/flow) runs the flow from an
empty folder and times the routed layout.

| Port | Direction | Clock | Use |
|---|---|---|---|
| clk | in | clk | period clock, 2 MHz, also the pulse former's reference |
| rst_n | in | none | reset, asserted at once and released through two flops |
| code[8:0] | in | clk | duty code |
| tclk | in | tclk | tester clock, 200 MHz |
| test_en | in | none | arms the test counter, through two flops |
| heat_on | in | heat | heater level, clocks the edge toggles on both edges |
| cap_en[7:0], invert, blank, phase | out | clk | to the analog core |
| test_sdo, test_valid | out | tclk | to the tester |

## Constraints

The three clocks (clk and heat at 500 ns, tclk at 5 ns) come from independent sources and are
declared asynchronous to each other. This also covers heat_on where it enters the tclk level
synchroniser as data. rst_n and test_en have false paths, because each reaches the logic through
synchronisers (rst_n in tauheat_ctrl, test_en in tauheat_count), and in tauheat_count the
release of rst_n can only change the synchronisers' first stages at the next tclk edge.

Every timing figure carries a derate of 5% (0.95 early, 1.05 late). The inputs have a 0.6 ns
transition, which is the 1 ns rail-to-rail edge of the benches between the Liberty's 20% and 80%
points. Every output drives 0.01 pF, one sky130_fd_sc_hd__buf_2 input and its wire.

The outputs to the analog core must settle within 2.0 ns of the clk edge at the port, because
the pulse former starts its settle pulse from the same clk pin 2.5 ns later at ff_hot (3.0 to
3.4 ns at the other corners, from the model bench's t_settle_ns). The budget is counted from the
port with the clock tree inside the arrival, so the SDC gives `set_output_delay -max 498` against
clk and never moves the reference to the mean clock arrival. The code bus is valid from 20 ns
before to 2 ns after the rising clk edge (input delay 480 ns max, 2 ns min). The tester samples
test_sdo and test_valid on tclk with 2.0 ns of output delay.

The flow repairs at both corners (ss_n40C_1v60 and ff_n40C_1v95, with a hold margin of 0.1 ns).
It builds the clock tree first and then reads the SDC again and repairs timing in flow/post_cts.tcl,
so the port budgets are repaired with the real clock latency.

## Choices that the budget forced

The set flops of the library (dfstp, dfsbp, dfbbp, dfbbn) are kept out of the flow. blank resets
to 1, and a dfstp_1 takes 1.24 ns from clock to a rising output at ss_n40C_1v60, against 0.67 ns
for a dfrtp_1. With the 0.74 ns clock tree and the output buffer, blank arrived at 2.29 ns. As a
reset flop between two inverters it arrives at 1.86 ns. The platform's footprint matching is
also turned off, so repair can resize across footprints.

The die is 80 um square with the core 5.5 um inside it. That leaves room for the met5 straps
of the platform's grid and gives a placement density of about 60%. OR_SEED is 1 and NUM_CORES is
2, so the result does not depend on the machine.

## Figures

These come from the routed layout, timed with the flow's OpenRCX parasitics, in one OpenROAD
session with both corners and the SDC (flow/report.tcl). The run was
`signoff sim signoff/tauheat.toml flow --out build/sim/flow` at commit 6288fb4.

| Figure | Value | Note |
|---|---|---|
| violations | 0 | sum of the rows below |
| drc_violations | 0 | the detailed router's last count, checked against its DRC report |
| antenna_violations | 0 | nets from check_antennas |
| slew, capacitance and fanout violations | 0 at each corner | Liberty's limits |
| setup_slack_ns | 0.136 | slow corner, at blank |
| hold_slack_ns | 0.189 | fast corner, at the falling heat_on toggle |
| logic_min_ns | 0.478 | earliest output after clk at the port, fast corner |
| logic_max_ns | 1.864 | latest output after clk at the port, slow corner |
| cells | 218 | without fill and tap cells |

Of the 1.864 ns, 0.744 ns is the clock tree (the first buffer alone takes 0.50 ns with the
0.6 ns input edge), 0.79 ns the flop, 0.09 ns the inverter and 0.24 ns the output buffer. Two runs
of `make flow` from an empty folder and the signoff run printed the same figures. The routed DEF
and netlist were identical, and the GDS and SPEF differed only in their time stamps.

Two limits of these figures should be kept in mind. The flow extracts one set of parasitics, so
both corners use the nominal RC. The Liberty sets no fanout limit and the SDC sets none, so the
fanout counts cannot be other than 0.

## Delays for the transistor benches

`make logic-delays` writes benches/logic_delays.spice with the routed extremes rounded outwards
to 10 ps (`t_logic_min=0.47n t_logic_max=1.87n` at commit 6288fb4). The flow bench fails when
the routed figures would round to other values, so the transistor benches never run with stale
delays. After any change to the RTL, the SDC or the flow settings, run `make logic-delays` and
commit the file.
