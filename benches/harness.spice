* tauheat testbench harness: supplies, clock, reset, code, trim, co-simulated logic and the heater load

* bench timing and defaults; a bench overrides them after this include
.param period=500n first_edge=50n
.param t_release=2 t_reassert=1 gap=0 gap_edge=30 t_logic=1.5n
.param trim=16 code_all=0
.param search_code=255
.param test_mode=0

* supplies
Vdd vdd 0 {vdd}
Vhv vhv 0 {vhv}
Vpgnd pgnd 0 0

* clock through 50 ohm with 1 ns edges; gap=1 removes the rising edge number gap_edge
Vclk clk_a 0 pulse(0 {vdd} {first_edge - 0.5n} 1n 1n {period / 2 - 1n} {period})
Vgap clk_src clk_a pwl(0 0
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
* Every edge of a pulse source is a breakpoint, so the tester clock exists only in a window of
* tclk_cycles cycles from tclk_lead ahead of each of the eight armings. From arming
* tclk_shift_from on it runs tclk_shift later, so one run sees two phases.
.param tclk_period=5n tclk_cycles=150 tclk_lead=10n tclk_shift=0 tclk_shift_from=5
.param arm_first=0 arm_every=1u arm_width=680n
.func tclk_start(k) {test_mode > 0 ? arm_first + (k - 1) * arm_every - tclk_lead
+ + (k >= tclk_shift_from) * tclk_shift : 1}
Vtclk1 tclk_1 0 pulse(0 {vdd} {tclk_start(1)} 0.5n 0.5n {tclk_period / 2 - 0.5n} {tclk_period} {tclk_cycles})
Vtclk2 tclk_2 tclk_1 pulse(0 {vdd} {tclk_start(2)} 0.5n 0.5n {tclk_period / 2 - 0.5n} {tclk_period} {tclk_cycles})
Vtclk3 tclk_3 tclk_2 pulse(0 {vdd} {tclk_start(3)} 0.5n 0.5n {tclk_period / 2 - 0.5n} {tclk_period} {tclk_cycles})
Vtclk4 tclk_4 tclk_3 pulse(0 {vdd} {tclk_start(4)} 0.5n 0.5n {tclk_period / 2 - 0.5n} {tclk_period} {tclk_cycles})
Vtclk5 tclk_5 tclk_4 pulse(0 {vdd} {tclk_start(5)} 0.5n 0.5n {tclk_period / 2 - 0.5n} {tclk_period} {tclk_cycles})
Vtclk6 tclk_6 tclk_5 pulse(0 {vdd} {tclk_start(6)} 0.5n 0.5n {tclk_period / 2 - 0.5n} {tclk_period} {tclk_cycles})
Vtclk7 tclk_7 tclk_6 pulse(0 {vdd} {tclk_start(7)} 0.5n 0.5n {tclk_period / 2 - 0.5n} {tclk_period} {tclk_cycles})
Vtclk8 tclk_src tclk_7 pulse(0 {vdd} {tclk_start(8)} 0.5n 0.5n {tclk_period / 2 - 0.5n} {tclk_period} {tclk_cycles})
Rtclk tclk_src tclk 50
Ctclk tclk 0 5f
Vtest_en test_en_src 0 pulse(0 {vdd * test_mode} {test_mode > 0 ? arm_first : 1} 1n 1n {arm_width} {arm_every})
Rtest_en test_en_src test_en 50
Ctest_en test_en 0 5f

* code pins, one code a period
.include $ROOT/benches/code_sources.spice

* edges 5 to 7 belong to the trim search
.param code5={search_code} code6={search_code} code7={search_code}
.csparam vdd_level={vdd}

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
