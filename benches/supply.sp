* supply: heater current while vdd is absent, in both supply orders and at a loss of vdd

* vhv comes up first and vdd after it, the heater is driven at code 511, then vdd is lost with
* the heater on and restored while vhv stays up. At last the reset is asserted with vdd present,
* vhv is taken down and brought up again from 0, and the reset is released. The supplies ramp in
* 0.5 us, and vdd falls in 50 ns, the fastest fall that the vdd monitor holds at every crossing
* corner of the output stage's own supply testbench, which also runs falls of 200 ns and 1 us.
* The current does not depend on the trim, so the bench runs at mid trim with no search.
.param period=500n first_edge=50n ramp=500n fall=50n t_logic=1.5n
* Reset is held 1 us after vdd is up, the hold that ramp_source needs to settle. The logic then
* takes two edges to leave reset and blanks three periods (8 to 10), and vdd is lost 150 ns into
* the fourth live period.
.param vhv_up={100n} vdd_up={vhv_up + ramp + 200n} reset_off={vdd_up + ramp + 1u}
.param vdd_down={first_edge + 13 * period + 150n} vdd_back={vdd_down + fall + 500n}

* vdd first
* vhv stays at 0 for 1 us, so the vhv side of the level shifter and the switch driver start from
* near 0 V, as at a power-up.
.param reset_again={vdd_back + ramp + 100n} vhv_down={reset_again + 100n}
.param vhv_back={vhv_down + ramp + 1u} reset_back={vhv_back + ramp + 200n}
.param t_end={reset_back + 50n}
.csparam period={period} first_edge={first_edge} reset_off={reset_off} vdd_half={vdd / 2}
.csparam vdd_level={vdd} vhv_up={vhv_up} vdd_up={vdd_up} vdd_down={vdd_down} vdd_back={vdd_back}
.csparam vhv_down={vhv_down} vhv_back={vhv_back} reset_back={reset_back} ramp={ramp}
.csparam t_end={t_end} print_step=1n

* supplies
Vdd vdd 0 pwl(0 0 {vdd_up} 0 {vdd_up + ramp} {vdd} {vdd_down} {vdd} {vdd_down + fall} 0
+ {vdd_back} 0 {vdd_back + ramp} {vdd})
Vhv vhv 0 pwl(0 0 {vhv_up} 0 {vhv_up + ramp} {vhv} {vhv_down} {vhv} {vhv_down + ramp} 0
+ {vhv_back} 0 {vhv_back + ramp} {vhv})
Vpgnd pgnd 0 0

* pins
* The clock and the reset come through kit buffers on vdd, as from logic on the same supply, so
* neither can drive the macro while vdd is absent. The reset source is released after the first
* power-up, follows vdd alone through its loss, and is asserted again for the vdd-first case.
Vclk clk_a 0 pulse(0 {vdd} {first_edge - 0.5n} 1n 1n {period / 2 - 1n} {period})
Xclk_drive clk_a 0 0 vdd vdd clk_b sky130_fd_sc_hd__buf_2
Rclk clk_b clk 50
Vrst rst_a 0 pwl(0 0 {reset_off} 0 {reset_off + 1n} {vdd} {reset_again} {vdd} {reset_again + 1n} 0
+ {reset_back} 0 {reset_back + 1n} {vdd})
Xrst_drive rst_a 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_2
Rrst rst_b rst_n 50

* code 511 and trim 16, strapped to the rails
Vlow low 0 0
Vtclk tclk 0 0
Vtest_en test_en 0 0

* logic, co-simulated in Icarus
* Its outputs drive kit buffers on vdd, which stand for the logic's own output cells, so no logic
* level reaches the core while vdd is absent. The logic sees rst_n low and no clock while vdd is
* below about 0.9 V, so it is held in reset then, and its state with vdd absent cannot enter the
* heater current.
Ain [clk rst_n vdd vdd vdd vdd vdd vdd vdd vdd vdd tclk test_en heat_on]
+ [d_clk d_rst_n d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_tclk
+ d_test_en d_heat_on] to_logic
Alogic [d_clk d_rst_n d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_tclk
+ d_test_en d_heat_on] [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_invert d_blank d_phase
+ d_test_sdo d_test_valid] tauheat_logic
Aout [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_invert d_blank d_phase d_test_sdo
+ d_test_valid] [b_en0 b_en1 b_en2 b_en3 b_en4 b_en5 b_en6 b_en7 b_invert b_blank b_phase b_test_sdo
+ b_test_valid] from_logic
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model tauheat_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tauheat_logic.vvp"]
+ delay={t_logic}
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
Xo_en0 b_en0 0 0 vdd vdd l_en0 sky130_fd_sc_hd__buf_1
Xo_en1 b_en1 0 0 vdd vdd l_en1 sky130_fd_sc_hd__buf_1
Xo_en2 b_en2 0 0 vdd vdd l_en2 sky130_fd_sc_hd__buf_1
Xo_en3 b_en3 0 0 vdd vdd l_en3 sky130_fd_sc_hd__buf_1
Xo_en4 b_en4 0 0 vdd vdd l_en4 sky130_fd_sc_hd__buf_1
Xo_en5 b_en5 0 0 vdd vdd l_en5 sky130_fd_sc_hd__buf_1
Xo_en6 b_en6 0 0 vdd vdd l_en6 sky130_fd_sc_hd__buf_1
Xo_en7 b_en7 0 0 vdd vdd l_en7 sky130_fd_sc_hd__buf_1
Xo_invert b_invert 0 0 vdd vdd l_invert sky130_fd_sc_hd__buf_1
Xo_blank b_blank 0 0 vdd vdd l_blank sky130_fd_sc_hd__buf_1
Xo_phase b_phase 0 0 vdd vdd l_phase sky130_fd_sc_hd__buf_1
Cb_sdo b_test_sdo 0 5f
Cb_valid b_test_valid 0 5f

* the macro
.include $ROOT/spice/tauheat_core.spice
Xcore clk rst_n l_en0 l_en1 l_en2 l_en3 l_en4 l_en5 l_en6 l_en7 l_invert l_blank l_phase
+ low low low low vdd heat heat_on vdd vhv 0 pgnd tauheat_core

* heater and line, with a meter for the heater's own current
Vheater vhv heater_top 0
Rheater heater_top heat 750
Cline heat vhv 0.75p

.control
set num_threads=1
save v(vdd) v(vhv) v(heat) i(vheater) v(xcore.blank) v(rst_n)
* Most of the run is idle between clock edges and supply ramps, so the step may grow to 5 ns.
* Against a 1 ns limit this moved every figure by 0.005 uA or less at ss_cold.
tran $&print_step $&t_end 0 5n

* every period after blank must turn the heater off at its onset
* At code 511 the heater is off only from the onset to the crossing, a few ns a period. A replica
* comparator that never stored its offset keeps the heater on through the period instead. The
* first period after blank is left out, because the heater is still off from blank at its onset.
meas tran blank_end when v(xcore.blank)=$&vdd_half fall=1 from=$&reset_off
let gap_first = floor((blank_end - first_edge) / period) + 1
let gap_last = floor((vdd_down - first_edge) / period)
let gap_from = first_edge + (gap_first - 0.5) * period
let gap_to = first_edge + gap_last * period + period / 4
let points = length(time)
let heat_high = v(heat) gt (v(vhv) / 2)
let turned_off = heat_high[1, points - 1] * (1 - heat_high[0, points - 2])
let in_window = (time[1, points - 1] gt gap_from) * (time[1, points - 1] lt gap_to)
let gaps = floor(mean(turned_off * in_window) * (points - 1) + 0.5)
let powerup_lost_periods = gap_last - gap_first + 1 - gaps

* vdd up and the logic in reset from the start of the second vhv ramp to the release
let first_window = (time ge vhv_back) * (time le reset_back)
let vdd_first_ready = 1
if vecmax(v(rst_n) * first_window) gt vdd_half
  let vdd_first_ready = 0
end
if vecmin(v(vdd) * first_window + vdd_level * (1 - first_window)) lt 0.9 * vdd_level
  let vdd_first_ready = 0
end

* the heater must be on when vdd goes, and the vdd at which it turns off
meas tran heater_on_a find i(vheater) at=$&vdd_down
let heater_on_ma = 1e3 * heater_on_a
let heater_half = heater_on_a / 2
meas tran heater_off_at when i(vheater)=$&heater_half fall=1 from=$&vdd_down
meas tran heater_off_vdd find v(vdd) at=$&heater_off_at

* heater current while vdd is below 0.7 V, over each sequence
* The current is averaged over 20 ns. The switch gate snaps to ground when its driver wakes with
* vhv, and that couples a spike of a few nanoseconds into the heater through the drain, which
* carries no heat worth counting. A switch that conducts shows in the average.
let off_peak_ua = vecmax(1e6 * abs(i(vheater)) * (v(vdd) lt 0.7))
let heater_charge = integ(abs(i(vheater)))
set transient = $curplot
linearize heater_charge v(vdd) i(vheater)
let heater_on_ma = {$transient}.heater_on_ma
let heater_off_vdd = {$transient}.heater_off_vdd
let off_peak_ua = {$transient}.off_peak_ua
let points = length(time)
let span = floor(20e-9 / print_step + 0.5)
let heater_ua = 1e6 * (heater_charge[span, points - 1] - heater_charge[0, points - 1 - span]) / (span * print_step)
let vdd_high = v(vdd)[span, points - 1] ge 0.7
let vdd_high = vdd_high and (v(vdd)[0, points - 1 - span] ge 0.7)
let off_ua = heater_ua * (1 - vdd_high)
let window_end = time[span, points - 1]
let vhv_first_ua = vecmax(off_ua * (window_end le vdd_up + ramp))
let powerup_ua = vecmax(off_ua * ((window_end lt vdd_down) + (window_end gt vdd_back + ramp)))

* The loss of vdd is read point by point on the print grid. vdd falls through 0.7 V within
* 20 ns of the heater turning off, so an average over 20 ns would mix in the on current.
let loss_window = (time ge vdd_down) * (time le vdd_back + ramp)
let vdd_lost_ua = vecmax(1e6 * abs(i(vheater)) * (v(vdd) lt 0.7) * loss_window)
let heater_off_ua = powerup_ua
if vdd_lost_ua gt heater_off_ua
  let heater_off_ua = vdd_lost_ua
end

* vhv from 0 with vdd present and the logic in reset
* Averaged over 20 ns like the power-up figures, because the same spike comes from the switch
* gate as its driver wakes with vhv. Every window lies between the start of the ramp and the
* release.
let window_start = time[0, points - 1 - span]
let vdd_first_ua = vecmax(heater_ua * (window_start ge vhv_back) * (window_end le reset_back))
let powerup_lost_periods = {$transient}.powerup_lost_periods
let vdd_first_ready = {$transient}.vdd_first_ready
if vdd_first_ready eq 0
  echo "Error: vdd is not up or the logic is not in reset while vhv comes up the second time"
  let vdd_first_ua = 1e6
end
if heater_on_ma lt 5
  echo "Error: the heater is not on when vdd is lost"
  let heater_off_ua = 1e6
  let vdd_lost_ua = 1e6
end

echo "heater_on_ma = $&heater_on_ma"
echo "heater_off_vdd = $&heater_off_vdd"
echo "vhv_first_ua = $&vhv_first_ua"
echo "vdd_lost_ua = $&vdd_lost_ua"
echo "vdd_first_ua = $&vdd_first_ua"
echo "off_peak_ua = $&off_peak_ua"
echo "heater_off_ua = $&heater_off_ua"
echo "powerup_lost_periods = $&powerup_lost_periods"
.endc

.end
