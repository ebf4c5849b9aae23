* supply: heater current while vdd is absent, in both supply orders and at a loss of vdd

* vhv comes up first and vdd after it, the heater is driven at code 511, then vdd is lost with
* the heater on and restored while vhv stays up. The loss is long enough for the comparators'
* stored offsets to leak away, and after it the code is 255 and the first live periods are held
* to later ones. At last the reset is asserted with vdd present, vhv is taken down and brought up
* again from 0, and the reset is released. The supplies ramp in 0.5 us, and vdd falls in 50 ns,
* the fastest fall that the vdd monitor holds at every crossing corner of the output stage's own
* supply testbench, which also runs falls of 200 ns and 1 us.
* The current does not depend on the trim, so the bench runs at mid trim with no search.
.param period=500n first_edge=50n ramp=500n fall=50n

* logic output delay, the routed maximum from the flow
.include $ROOT/benches/logic_delays.spice
.param t_logic={t_logic_max}

* Reset is held 1 us after vdd is up, the hold that ramp_source needs to settle. The logic then
* takes two edges to leave reset and blanks three periods (8 to 10), and vdd is lost 150 ns into
* the fourth live period.
.param vhv_up={100n} vdd_up={vhv_up + ramp + 200n} reset_off={vdd_up + ramp + 1u}
.param vdd_down={first_edge + 13 * period + 150n}

* long loss
* vdd stays at 0 for 40 ms, more than twice the 16.4 ms in which the hold nodes lose 90% of their
* voltage at ff_hot. The clock stops after edge 14 and starts again at the first edge after vdd is
* back at its level, on the same grid. Reset is then held for 1 us, as after the power-up. Two
* edges release the logic and three periods are blanked, and six live periods follow at code 255.
.param absent=40m vdd_back={vdd_down + fall + absent} last_edge=14
.param restart_edge={ceil((vdd_back + ramp - first_edge) / period) + 1}
.param reset_loss={vdd_back + ramp + 1u} live_periods=6
.param live_end={first_edge + (ceil((reset_loss - first_edge) / period) + 5 + live_periods) * period}

* vdd first
* vhv stays at 0 for 1 us, so the vhv side of the level shifter and the switch driver start from
* near 0 V, as at a power-up.
.param reset_again={live_end - 50n} vhv_down={reset_again + 100n}
.param vhv_back={vhv_down + ramp + 1u} reset_back={vhv_back + ramp + 200n}
.param t_end={reset_back + 50n}
.csparam period={period} first_edge={first_edge} reset_off={reset_off} vdd_half={vdd / 2}
.csparam vdd_level={vdd} vhv_up={vhv_up} vdd_up={vdd_up} vdd_down={vdd_down} vdd_back={vdd_back}
.csparam vhv_down={vhv_down} vhv_back={vhv_back} reset_back={reset_back} ramp={ramp}
.csparam reset_loss={reset_loss} reset_again={reset_again} live_periods={live_periods}
.csparam fall={fall} heat_half={vhv / 2} t_end={t_end} print_step=1n

* step pacers
* ngspice keeps one largest step for a whole run, and a 5 ns limit through the loss would take
* eight million steps. Sources in quadrature on spare capacitors bound the step through their
* truncation error instead, and the largest step is 100 us. The slow pair holds the step between
* 2.3 and 4.5 ns, as the 5 ns limit did before the long loss, and is off from 1 us after the fall
* until vdd returns. The fast pair holds it below 1.1 ns through the live periods, those after
* power-up up to the loss and those after the loss. With the slow pair alone there, led set with
* no onset edge at ff_hot, with a node inside the flip-flop at 2.3 V, and that period came out as
* an inverted pulse. This happened after the loss, and after power-up once the logic delay grew
* from 1.5 to 1.87 ns.
.param slow_off={vdd_down + fall + 1u} slow_on={vdd_back - 200n}
.param fast_up={first_edge + 9.8 * period}
.param fast_on={live_end - (live_periods + 0.2) * period} fast_off={reset_again + 100n}
Vslow slow 0 pwl(0 1 {slow_off} 1 {slow_off + 100n} 0 {slow_on} 0 {slow_on + 100n} 1)
Bslow_sin slow_sin 0 v = v(slow) * sin(6.283185307 * time / 100e-9)
Cslow_sin slow_sin 0 1p
Bslow_cos slow_cos 0 v = v(slow) * cos(6.283185307 * time / 100e-9)
Cslow_cos slow_cos 0 1p
Vfast fast 0 pwl(0 0 {fast_up} 0 {fast_up + 10n} 1 {slow_off} 1 {slow_off + 10n} 0 {fast_on} 0
+ {fast_on + 10n} 1 {fast_off} 1 {fast_off + 10n} 0)
Bfast_sin fast_sin 0 v = v(fast) * sin(6.283185307 * time / 25e-9)
Cfast_sin fast_sin 0 1p
Bfast_cos fast_cos 0 v = v(fast) * cos(6.283185307 * time / 25e-9)
Cfast_cos fast_cos 0 1p

* supplies
Vdd vdd 0 pwl(0 0 {vdd_up} 0 {vdd_up + ramp} {vdd} {vdd_down} {vdd} {vdd_down + fall} 0
+ {vdd_back} 0 {vdd_back + ramp} {vdd})
Vhv vhv 0 pwl(0 0 {vhv_up} 0 {vhv_up + ramp} {vhv} {vhv_down} {vhv} {vhv_down + ramp} 0
+ {vhv_back} 0 {vhv_back + ramp} {vhv})
Vpgnd pgnd 0 0

* pins
* The clock, the reset and code bit 8 come through kit buffers on vdd, as from logic on the same
* supply, so none can drive the macro while vdd is absent. The reset source is released after the
* first power-up and stays high while vdd falls, so rst_n follows vdd down. It is low from the end
* of the fall until 1 us after vdd is back at its level, and is asserted again for the vdd-first
* case. Code bit 8 falls during the loss, which leaves code 255.
Vclk clk_a clk_late pulse(0 {vdd} {first_edge - 0.5n} 1n 1n {period / 2 - 1n} {period} {last_edge})
Vclk_late clk_late 0 pulse(0 {vdd} {first_edge + (restart_edge - 1) * period - 0.5n} 1n 1n
+ {period / 2 - 1n} {period})
Xclk_drive clk_a 0 0 vdd vdd clk_b sky130_fd_sc_hd__buf_2
Rclk clk_b clk 50
Vrst rst_a 0 pwl(0 0 {reset_off} 0 {reset_off + 1n} {vdd} {vdd_down + fall} {vdd}
+ {vdd_down + fall + 1n} 0 {reset_loss} 0 {reset_loss + 1n} {vdd} {reset_again} {vdd}
+ {reset_again + 1n} 0 {reset_back} 0 {reset_back + 1n} {vdd})
Xrst_drive rst_a 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_2
Rrst rst_b rst_n 50
Vcode8 code8_a 0 pwl(0 {vdd} {vdd_down + fall} {vdd} {vdd_down + fall + 1n} 0)
Xcode8_drive code8_a 0 0 vdd vdd code8 sky130_fd_sc_hd__buf_1

* code bits 0 to 7 and trim 16, strapped to the rails
Vlow low 0 0
Vtclk tclk 0 0
Vtest_en test_en 0 0

* logic, co-simulated in Icarus
* Its outputs drive kit buffers on vdd, which stand for the logic's own output cells, so no logic
* level reaches the core while vdd is absent. The logic sees rst_n low and no clock while vdd is
* below about 0.9 V, so it is held in reset then, and its state with vdd absent cannot enter the
* heater current.
Ain [clk rst_n vdd vdd vdd vdd vdd vdd vdd vdd code8 tclk test_en heat_on]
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
save v(xcore.xcomp.hold) v(xcore.xcomp_onset.hold)
* The step may grow to 100 us while vdd is absent and the pacers are off.
tran $&print_step $&t_end 0 100u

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

* the loss of vdd, point by point
* vdd falls through 0.7 V within 20 ns of the heater turning off, so an average over 20 ns would
* mix in the on current. The fall and the return are read on the print grid below, and the long
* stretch between them at the solver's own points here.
let quiet_window = (time gt vdd_down + fall + 1e-6) * (time lt vdd_back - 1e-6)
let vdd_lost_ua = vecmax(1e6 * abs(i(vheater)) * quiet_window)
let off_peak_ua = vecmax(1e6 * abs(i(vheater)) * (v(vdd) lt 0.7))

* stored offsets left at the end of the loss
* Times near 40 ms lose their last digits when a measure takes them as text, so everything from
* here to the live periods is read from the vectors.
let points = length(time)
let down_index = floor(mean(time le vdd_down) * points + 0.5) - 1
let back_index = floor(mean(time le vdd_back) * points + 0.5) - 1
let main_stored = v(xcore.xcomp.hold)[down_index]
let main_left = v(xcore.xcomp.hold)[back_index]
let onset_stored = v(xcore.xcomp_onset.hold)[down_index]
let onset_left = v(xcore.xcomp_onset.hold)[back_index]
let hold_left_pct = 1e3
if (main_stored gt 0.1) and (onset_stored gt 0.1)
  let hold_left_pct = 100 * main_left / main_stored
  if onset_left / onset_stored gt main_left / main_stored
    let hold_left_pct = 100 * onset_left / onset_stored
  end
else
  echo "Error: a comparator holds no stored offset when vdd goes"
end

* first live periods after the loss against later ones at code 255
* Each pulse is measured between its own heater edges through vhv/2, and its period must hold
* exactly one turn-on and one turn-off, in that order. Live periods 1 and 3 are held to period 5,
* and 2 and 4 to period 6, on the same reference capacitor.
let heat_before = v(heat)[0, points - 2]
let heat_after = v(heat)[1, points - 1]
let time_before = time[0, points - 2]
let time_after = time[1, points - 1]
let heat_falls = (heat_before ge heat_half) * (heat_after lt heat_half)
let heat_rises = (heat_before lt heat_half) * (heat_after ge heat_half)
let heat_step = heat_after - heat_before + (heat_after eq heat_before)
let crossing = time_before + (heat_half - heat_before) * (time_after - time_before) / heat_step
let blank_before = v(xcore.blank)[0, points - 2]
let blank_after = v(xcore.blank)[1, points - 1]
let blank_falls = (blank_before ge vdd_half) * (blank_after lt vdd_half) * (time_after gt reset_loss)
let blank_back = -1
if mean(blank_falls) gt 0
  let blank_back = vecmax(time_after * blank_falls)
  let blank_back = vecmin(time_after * blank_falls + blank_back * (1 - blank_falls))
end

let vdd_back_lsb = 1e3
let widths = vector(live_periods) * 0
let measured = 0
let live_edge = -1
if blank_back gt reset_loss
  let live_edge = floor((blank_back - first_edge) / period) + 1
  let measured = 1
else
  echo "Error: blank does not end after the reset that follows the loss"
end
let k = 0
while (k lt live_periods) and measured
  let edge_at = first_edge + (live_edge + k - 1) * period
  let in_period = (time_after gt edge_at) * (time_after le edge_at + period)
  let starts = floor(mean(heat_falls * in_period) * (points - 1) + 0.5)
  let stops = floor(mean(heat_rises * in_period) * (points - 1) + 0.5)
  let pulse_start = mean(crossing * heat_falls * in_period) * (points - 1)
  let pulse_stop = mean(crossing * heat_rises * in_period) * (points - 1)
  if (starts eq 1) and (stops eq 1) and (pulse_stop gt pulse_start)
    let widths[k] = pulse_stop - pulse_start
  else
    let number = k + 1
    echo "Error: live period $&number after the loss has no whole heater pulse of its own"
    let measured = 0
  end
  let k = k + 1
end
if measured
  let lsb = period / 512
  let vdd_back_lsb = 0
  let k = 0
  while k lt 4
    let later = 4 + k - 2 * floor(k / 2)
    let shift_lsb = abs(widths[k] - widths[later]) / lsb
    if shift_lsb gt vdd_back_lsb
      let vdd_back_lsb = shift_lsb
    end
    let k = k + 1
  end
  let k = 0
  while k lt live_periods
    let number = k + 1
    let duty = 100 * widths[k] / period
    echo "live period $&number after the loss: duty $&duty %"
    let k = k + 1
  end
end

* heater current while vdd is below 0.7 V, averaged over 20 ns on the print grid
* The switch gate snaps to ground when its driver wakes with vhv, and that couples a spike of a
* few nanoseconds into the heater through the drain, which carries no heat worth counting. A
* switch that conducts shows in the average. The grid covers the run up to 1 us after the fall
* and from 1 us before vdd returns, because one through the 40 ms loss would hold 40 million
* points. The second piece is built from 0 and shifted, since a time near 40 ms loses its last
* digits as text.
let heater_charge = integ(abs(i(vheater)))
set transient = $curplot

* up to 1 us after the fall
setplot new
set ahead = $curplot
let ahead_to = vdd_down + fall + 1e-6
compose grid start=0 stop=$&ahead_to step=$&print_step
setscale grid
let charge = interpolate({$transient}.heater_charge)
let vdd_grid = interpolate({$transient}.v(vdd))
let heater_grid = interpolate({$transient}.i(vheater))
let points = length(grid)
let vdd_lost_ua = vecmax(1e6 * abs(heater_grid) * (vdd_grid lt 0.7) * (grid ge vdd_down))
let span = floor(20e-9 / print_step + 0.5)
let heater_ua = 1e6 * (charge[span, points - 1] - charge[0, points - 1 - span]) / (span * print_step)
let vdd_high = (vdd_grid[span, points - 1] ge 0.7) and (vdd_grid[0, points - 1 - span] ge 0.7)
let off_ua = heater_ua * (1 - vdd_high)
let window_end = grid[span, points - 1]
let vhv_first_ua = vecmax(off_ua * (window_end le vdd_up + ramp))
let powerup_ua = vecmax(off_ua * (window_end lt vdd_down))

* from 1 us before vdd returns
setplot new
let back_from = print_step * floor((vdd_back - 1e-6) / print_step)
let back_length = print_step * floor((t_end - back_from) / print_step)
compose grid start=0 stop=$&back_length step=$&print_step
let grid = grid + back_from
setscale grid
let charge = interpolate({$transient}.heater_charge)
let vdd_grid = interpolate({$transient}.v(vdd))
let heater_grid = interpolate({$transient}.i(vheater))
let points = length(grid)
let vdd_lost_ua = vecmax(1e6 * abs(heater_grid) * (vdd_grid lt 0.7) * (grid le vdd_back + ramp))
let span = floor(20e-9 / print_step + 0.5)
let heater_ua = 1e6 * (charge[span, points - 1] - charge[0, points - 1 - span]) / (span * print_step)
let vdd_high = (vdd_grid[span, points - 1] ge 0.7) and (vdd_grid[0, points - 1 - span] ge 0.7)
let off_ua = heater_ua * (1 - vdd_high)
let window_start = grid[0, points - 1 - span]
let window_end = grid[span, points - 1]
let powerup_ua = vecmax(off_ua * (window_end gt vdd_back + ramp))
let powerup_ahead_ua = {$ahead}.powerup_ua
if powerup_ahead_ua gt powerup_ua
  let powerup_ua = powerup_ahead_ua
end
let vhv_first_ua = {$ahead}.vhv_first_ua
let lost_ahead_ua = {$ahead}.vdd_lost_ua
let lost_quiet_ua = {$transient}.vdd_lost_ua
if lost_ahead_ua gt vdd_lost_ua
  let vdd_lost_ua = lost_ahead_ua
end
if lost_quiet_ua gt vdd_lost_ua
  let vdd_lost_ua = lost_quiet_ua
end
let heater_off_ua = powerup_ua
if vdd_lost_ua gt heater_off_ua
  let heater_off_ua = vdd_lost_ua
end

* vhv from 0 with vdd present and the logic in reset
* Averaged over 20 ns like the power-up figures, because the same spike comes from the switch
* gate as its driver wakes with vhv. Every window lies between the start of the ramp and the
* release.
let vdd_first_ua = vecmax(heater_ua * (window_start ge vhv_back) * (window_end le reset_back))
let heater_on_ma = {$transient}.heater_on_ma
let heater_off_vdd = {$transient}.heater_off_vdd
let off_peak_ua = {$transient}.off_peak_ua
let powerup_lost_periods = {$transient}.powerup_lost_periods
let vdd_first_ready = {$transient}.vdd_first_ready
let hold_left_pct = {$transient}.hold_left_pct
let vdd_back_lsb = {$transient}.vdd_back_lsb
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
echo "hold_left_pct = $&hold_left_pct"
echo "vdd_back_lsb = $&vdd_back_lsb"
.endc

.end
