* tauheat testbench harness: supplies, clock, reset, code, trim, co-simulated logic and the heater load

* bench timing and defaults; a bench overrides them after this include
* Edges 1 to 3 release the reset synchroniser and start the blank count, and no threshold of their
* periods is used, so they come 50 ns apart ahead of edge 4. Edge K from 4 on is at first_edge +
* (K - 1) x period. Periods 3, 4 and 5 are blank. Period 4 is the first whole one, the comparators
* store their offsets at its threshold through period 5, and edge 6 is the first live one.
.param period=500n first_edge={200n - 3 * period}
.param search_first=6 search_periods=5
.param t_release=2 t_reassert=1 gap=0 gap_edge=30

* logic output delay
* The routed clk-to-output delays of the logic, from the flow. Every bench takes the maximum, and
* whole_min reruns the whole sequence at the minimum.
.include $ROOT/benches/logic_delays.spice
.param t_logic={t_logic_max}

.param trim=16 code_all=0
.param search_code=255
.param test_mode=0
.csparam period={period} first_edge={first_edge}

* supplies
* vhv starts at vhv_from and ramps to {vhv} in vhv_ramp from vhv_start. By default it holds {vhv}
* from time 0, and the ramp lies beyond the end of every run, as the second reset does.
.param vhv_from={vhv} vhv_start=1 vhv_ramp=500n
Vdd vdd 0 {vdd}
Vhv vhv 0 pwl(0 {vhv_from} {vhv_start} {vhv_from} {vhv_start + vhv_ramp} {vhv})
Vpgnd pgnd 0 0

* clock through 50 ohm with 1 ns edges; gap=1 removes the rising edge number gap_edge
Vclk clk_a 0 pulse(0 {vdd} {first_edge + 3 * period - 0.5n} 1n 1n {period / 2 - 1n} {period})
Vearly clk_b clk_a pwl(0 0 49.5n 0 50.5n {vdd} 74.5n {vdd} 75.5n 0 99.5n 0 100.5n {vdd} 124.5n {vdd}
+ 125.5n 0 149.5n 0 150.5n {vdd} 174.5n {vdd} 175.5n 0)
Vgap clk_src clk_b pwl(0 0
+ {first_edge + (gap_edge - 1) * period - 3n} 0
+ {first_edge + (gap_edge - 1) * period - 2n} {-vdd * gap}
+ {first_edge + (gap_edge - 0.5) * period + 2n} {-vdd * gap}
+ {first_edge + (gap_edge - 0.5) * period + 3n} 0)
Rclk clk_src clk 50

* reset, released at 10 ns; a bench may assert it again at t_reassert and release it at t_release
Vrst rst_src 0 pwl(0 0 10n 0 11n {vdd} {t_reassert} {vdd} {t_reassert + 1n} 0
+ {t_release} 0 {t_release + 1n} {vdd})
Rrst rst_src rst_n 50

* test mode: arming and tester clock, idle unless test_mode=1
* Every corner of a pulse source is a breakpoint, so the tester clock runs only in eight windows,
* one for each arming of the counter: window K starts at tclk_startK and lasts tclk_cyclesK
* cycles. test_en rises at armK for 20 ns.
* The clock is a triangle with no pin capacitance. It only feeds the logic's input bridge, which
* sees the same edges at vdd/2, and it takes two breakpoints a cycle in place of four with an RC
* corner at each. Over the first three windows of the testmode bench at tt that cut the Newton
* iterations by a quarter.
.param tclk_period=5n
.param tclk_start1=1 tclk_start2=2 tclk_start3=3 tclk_start4=4
+ tclk_start5=5 tclk_start6=6 tclk_start7=7 tclk_start8=8
.param tclk_cycles1=1 tclk_cycles2=1 tclk_cycles3=1 tclk_cycles4=1
+ tclk_cycles5=1 tclk_cycles6=1 tclk_cycles7=1 tclk_cycles8=1
.param arm1=1 arm2=2 arm3=3 arm4=4 arm5=5 arm6=6 arm7=7 arm8=8
Vtclk1 tclk_1 0 pulse(0 {vdd} {tclk_start1} {tclk_period / 2} {tclk_period / 2} 0 {tclk_period} {tclk_cycles1})
Vtclk2 tclk_2 tclk_1 pulse(0 {vdd} {tclk_start2} {tclk_period / 2} {tclk_period / 2} 0 {tclk_period} {tclk_cycles2})
Vtclk3 tclk_3 tclk_2 pulse(0 {vdd} {tclk_start3} {tclk_period / 2} {tclk_period / 2} 0 {tclk_period} {tclk_cycles3})
Vtclk4 tclk_4 tclk_3 pulse(0 {vdd} {tclk_start4} {tclk_period / 2} {tclk_period / 2} 0 {tclk_period} {tclk_cycles4})
Vtclk5 tclk_5 tclk_4 pulse(0 {vdd} {tclk_start5} {tclk_period / 2} {tclk_period / 2} 0 {tclk_period} {tclk_cycles5})
Vtclk6 tclk_6 tclk_5 pulse(0 {vdd} {tclk_start6} {tclk_period / 2} {tclk_period / 2} 0 {tclk_period} {tclk_cycles6})
Vtclk7 tclk_7 tclk_6 pulse(0 {vdd} {tclk_start7} {tclk_period / 2} {tclk_period / 2} 0 {tclk_period} {tclk_cycles7})
Vtclk8 tclk tclk_7 pulse(0 {vdd} {tclk_start8} {tclk_period / 2} {tclk_period / 2} 0 {tclk_period} {tclk_cycles8})
Vtest_en test_en_src 0 pwl(0 0
+ {arm1} 0 {arm1 + 1n} {vdd * test_mode} {arm1 + 21n} {vdd * test_mode} {arm1 + 22n} 0
+ {arm2} 0 {arm2 + 1n} {vdd * test_mode} {arm2 + 21n} {vdd * test_mode} {arm2 + 22n} 0
+ {arm3} 0 {arm3 + 1n} {vdd * test_mode} {arm3 + 21n} {vdd * test_mode} {arm3 + 22n} 0
+ {arm4} 0 {arm4 + 1n} {vdd * test_mode} {arm4 + 21n} {vdd * test_mode} {arm4 + 22n} 0
+ {arm5} 0 {arm5 + 1n} {vdd * test_mode} {arm5 + 21n} {vdd * test_mode} {arm5 + 22n} 0
+ {arm6} 0 {arm6 + 1n} {vdd * test_mode} {arm6 + 21n} {vdd * test_mode} {arm6 + 22n} 0
+ {arm7} 0 {arm7 + 1n} {vdd * test_mode} {arm7 + 21n} {vdd * test_mode} {arm7 + 22n} 0
+ {arm8} 0 {arm8 + 1n} {vdd * test_mode} {arm8 + 21n} {vdd * test_mode} {arm8 + 22n} 0)
Rtest_en test_en_src test_en 50
Ctest_en test_en 0 5f

* code pins, one code a period
.include $ROOT/benches/code_sources.spice

* edges 6 to 10 belong to the trim search
.param code6={search_code} code7={search_code} code8={search_code} code9={search_code}
+ code10={search_code}
.csparam vdd_level={vdd} logic_half={vdd / 2} trim_start={trim}
.csparam search_first={search_first} search_periods={search_periods}

* trim pins, static
Vtrim0 trim0 0 {vdd * codebit(trim, 0)}
Vtrim1 trim1 0 {vdd * codebit(trim, 1)}
Vtrim2 trim2 0 {vdd * codebit(trim, 2)}
Vtrim3 trim3 0 {vdd * codebit(trim, 3)}
Vtrim4 trim4 0 {vdd * codebit(trim, 4)}

* logic, co-simulated in Icarus
Ain [clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 tclk test_en heat_on]
+ [d_clk d_rst_n d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_tclk
+ d_test_en d_heat_on] to_logic
Alogic [d_clk d_rst_n d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_tclk
+ d_test_en d_heat_on] [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_invert d_blank d_phase
+ d_test_sdo d_test_valid] tauheat_logic
Aout [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_invert d_blank d_phase d_test_sdo
+ d_test_valid] [l_en0 l_en1 l_en2 l_en3 l_en4 l_en5 l_en6 l_en7 l_invert l_blank l_phase test_sdo
+ test_valid] from_logic
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model tauheat_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tauheat_logic.vvp"]
+ delay={t_logic}
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
Ctest_sdo test_sdo 0 5f
Ctest_valid test_valid 0 5f

* the macro
.include $ROOT/spice/tauheat_core.spice
Xcore clk rst_n l_en0 l_en1 l_en2 l_en3 l_en4 l_en5 l_en6 l_en7 l_invert l_blank l_phase
+ trim0 trim1 trim2 trim3 trim4 heat heat_on vdd vhv 0 pgnd tauheat_core

* heater and line, with a meter for the heater's own current
Vheater vhv heater_top 0
Rheater heater_top heat 750
Cline heat vhv 0.75p
