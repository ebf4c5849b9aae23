* pulse_former block bench: settle pulse, replica reset, pulse edges and the falling clock edge

.param period=500n first_edge=20n t_done=120n t_onset=16n

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock through 50 ohm with 1 ns edges, four periods
Vclk clk_src 0 pulse(0 {vdd} {first_edge - 0.5n} 1n 1n {period / 2 - 1n} {period})
Rclk clk_src clk 50

* done from the comparator's output inverter, t_done after each edge
Vdone done_src 0 pulse({vdd} 0 {first_edge + t_done} 1n 1n 20n {period})
Rdone done_src done_in 50
Xi_done done_in vss vss vdd vdd done sky130_fd_sc_hd__inv_1

* the replica comparator's output, rising t_onset after each edge until the replica reset
Vonset onset_src 0 pulse({vdd} 0 {first_edge + t_onset} 1n 1n 10n {period})
Ronset onset_src onset_in 50
Xi_onset onset_in vss vss vdd vdd onset_cmp sky130_fd_sc_hd__inv_1

* invert from the third edge on, blank and reset released before the first
* The first period may lose its pulse to blank_held, which is set by reset, so timing starts at the
* second edge.
Vinv inv_src 0 pwl(0 0 {first_edge + 2 * period + 1.5n} 0 {first_edge + 2 * period + 2.5n} {vdd})
Xb_inv inv_src vss vss vdd vdd invert sky130_fd_sc_hd__buf_2
Vblank blank_src 0 0
Xb_blank blank_src vss vss vdd vdd blank sky130_fd_sc_hd__buf_2
Vrst rst_src 0 pwl(0 0 5n 0 6n {vdd})
Xb_rst rst_src vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2

Xdut clk done onset_cmp invert blank rst_n settle ramp_rst onset_rst pwm vdd vss pulse_former

* loads: period_ref and ramp reset gates, replica reset, level shifter input
Csettle settle 0 15f
Cramp_rst ramp_rst 0 40f
Conset_rst onset_rst 0 5f
Cpwm pwm 0 5f

.control
set num_threads=1
save v(clk) v(settle) v(xdut.onset) v(onset_rst) v(pwm) v(done) v(vdd)
tran 0.1n 2.1u
let half = v(vdd)[0] / 2
* settle and onset after the second edge
meas tran clk2 when v(clk)=$&half rise=2
meas tran settle_on when v(settle)=$&half rise=2
meas tran settle_off when v(settle)=$&half fall=2
meas tran onset2 when v(xdut.onset)=$&half rise=2
meas tran replica_release when v(onset_rst)=$&half fall=1 from=$&clk2
meas tran replica_reset when v(onset_rst)=$&half rise=1 from=$&onset2
let settle_start_ns = (settle_on - clk2) * 1e9
let settle_width_ns = (settle_off - settle_on) * 1e9
let replica_release_ns = (replica_release - settle_off) * 1e9
let replica_reset_ns = (replica_reset - onset2) * 1e9

* lower-half pulse in the second period: onset to done
meas tran done2 when v(done)=$&half rise=2
meas tran pwm_on2 when v(pwm)=$&half rise=1 from=$&clk2
meas tran pwm_off2 when v(pwm)=$&half fall=1 from=$&clk2
let on_from_onset_ns = (pwm_on2 - onset2) * 1e9
let off_from_done_ns = (pwm_off2 - done2) * 1e9

* upper-half pulse in the third period: done to the next onset
meas tran done3 when v(done)=$&half rise=3
meas tran onset4 when v(xdut.onset)=$&half rise=4
meas tran pwm_on3 when v(pwm)=$&half rise=2 from=$&clk2
meas tran pwm_off3 when v(pwm)=$&half fall=2 from=$&clk2
let inverted_on_from_done_ns = (pwm_on3 - done3) * 1e9
let inverted_off_from_onset_ns = (pwm_off3 - onset4) * 1e9

* one settle pulse per rising clock edge and none at the falling ones, and from the second edge
* on three pwm pulses (onset 2, done 3 and done 4)
let clk_high = v(clk) gt half
let settle_high = v(settle) gt half
let pwm_high = (v(pwm) gt half) * (time gt clk2)
let clk_edges = 0
let settle_edges = 0
let pwm_edges = 0
let k = 1
while k lt length(settle_high)
  if clk_high[k] gt clk_high[k - 1]
    let clk_edges = clk_edges + 1
  end
  if settle_high[k] gt settle_high[k - 1]
    let settle_edges = settle_edges + 1
  end
  if pwm_high[k] gt pwm_high[k - 1]
    let pwm_edges = pwm_edges + 1
  end
  let k = k + 1
end
let extra_settle_pulses = settle_edges - clk_edges
let extra_pwm_pulses = pwm_edges - 3

echo "settle_start_ns = $&settle_start_ns"
echo "settle_width_ns = $&settle_width_ns"
echo "replica_release_ns = $&replica_release_ns"
echo "replica_reset_ns = $&replica_reset_ns"
echo "on_from_onset_ns = $&on_from_onset_ns"
echo "off_from_done_ns = $&off_from_done_ns"
echo "inverted_on_from_done_ns = $&inverted_on_from_done_ns"
echo "inverted_off_from_onset_ns = $&inverted_off_from_onset_ns"
echo "extra_settle_pulses = $&extra_settle_pulses"
echo "extra_pwm_pulses = $&extra_pwm_pulses"
.endc

.end
