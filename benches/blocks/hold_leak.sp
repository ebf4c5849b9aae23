* hold_leak: decay of the comparators' stored offsets after vdd is lost

* Two main comparators store their offsets on the corner's threshold through one reset from 0 to
* t_release. The ramp of A is then released, so its store is open when vdd goes, as at a code whose
* ramp is still running. B stays in reset, as both comparators are at code 511 when the supply
* bench loses vdd, and its store only opens as the logic dies in the fall. vdd then falls to 0 in
* 50 ns and stays there.
*
* The leak time runs from the start of the fall until the hold node is down to 10% of what it held
* then. At that level the hold device is far below its threshold and carries nothing, so the
* comparator wakes with an empty store, as at a power-up from 0 V, and must fill it again in its
* next reset. The node keeps falling toward vss below that level, because both of its paths (the
* store switch into out1 and the junctions) end at vss once vdd is gone.
.param t_release=800n t_loss=900n fall=50n t_end=300
.csparam t_release={t_release} t_loss={t_loss} fall={fall} t_end={t_end}

* The default gmin of 1e-12 S across each junction of the store switch drains the 50 fF with a
* time constant of 50 ms, faster than the devices themselves leak at tt and ss_cold, so this deck
* lowers it. At 1e-15 S the same time constant is 50 s, which still sets the decay at ss_cold.
.options gmin=1e-15

* supply
Vdd vdd 0 pwl(0 {vdd} {t_loss} {vdd} {t_loss + fall} 0)

* control timing, as in the comparator testbench
* The threshold is integrated from 7 to 507 ns and then held, and A is released at t_release,
* after about 300 ns of store on the held threshold.
Vphase phase_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 501.5n {vdd} 501.6n 0)
Vsettle settle_in 0 pwl(0 0 3n 0 3.1n {vdd} 7n {vdd} 7.1n 0 503n 0 503.1n {vdd} 507n {vdd} 507.1n 0)
Vref_rst ref_rst_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Vrst_a rst_a_in 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 0.1n} 0)
Xb_phase phase_in 0 0 vdd vdd phase sky130_fd_sc_hd__buf_2
Xb_settle settle_in 0 0 vdd vdd settle sky130_fd_sc_hd__buf_2
Xb_ref_rst ref_rst_in 0 0 vdd vdd ref_rst sky130_fd_sc_hd__buf_2
Xb_rst_a rst_a_in 0 0 vdd vdd rst_a sky130_fd_sc_hd__buf_8
Xb_rst_b vdd 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_8

* bias and threshold of the corner
Vtrim_high trim_high 0 {vdd}
Vtrim_low trim_low 0 0
Vramp_out ramp_out 0 0.4
Vonset_out onset_out 0 0.4
Xsrc ramp_out iref onset_out trim_low trim_low trim_low trim_low trim_low trim_high
+ ibias_a ibias_b vdd 0 ramp_source
Xref iref vth phase settle ref_rst vdd 0 period_ref

* ramps of 5 pF, the main ramp near code 255
* No current reaches them, so A's ramp stays at 0 V below the threshold after its release.
Cramp_a ramp_a 0 5p
XMr_a ramp_a rst_a 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
Cramp_b ramp_b 0 5p
XMr_b ramp_b rst_b 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

* comparators
Xdut_a ramp_a vth out_a ibias_a vdd 0 rst_a comparator
Xdut_b ramp_b vth out_b ibias_b vdd 0 rst_b comparator
Cw_a out_a 0 5f
Cw_b out_b 0 5f

.control
set num_threads=1
save v(vdd) v(vth) v(xdut_a.hold) v(xdut_b.hold)
* The step may grow to 20 ms once vdd is gone, because nothing switches after the fall. Every
* breakpoint of the sources lies within the first microsecond, and the truncation error keeps
* the step short while the hold nodes move. ngspice takes its least step as 1e-11 of the largest,
* so a larger limit stops the run at the first edges.
tran 0.1n $&t_end 0 20m

* stored voltage at the start of the fall, and where it has gone
meas tran vth_v find v(vth) at=$&t_loss
meas tran stored_a find v(xdut_a.hold) at=$&t_loss
meas tran stored_b find v(xdut_b.hold) at=$&t_loss
let fall_end = t_loss + fall
meas tran after_fall_a find v(xdut_a.hold) at=$&fall_end
meas tran after_fall_b find v(xdut_b.hold) at=$&fall_end
let points = length(time)
let final_a = v(xdut_a.hold)[points - 1]
let final_b = v(xdut_b.hold)[points - 1]

* time from the start of the fall to 10% of the stored voltage
let target_a = 0.1 * stored_a
let target_b = 0.1 * stored_b
let leak_a_us = 1e9
let leak_b_us = 1e9
if (stored_a gt 0.1) and (final_a lt target_a)
  meas tran lost_a when v(xdut_a.hold)=$&target_a fall=last
  let leak_a_us = 1e6 * (lost_a - t_loss)
else
  echo "Error: the hold node of A holds no offset or keeps more than 10% of it to the end"
end
if (stored_b gt 0.1) and (final_b lt target_b)
  meas tran lost_b when v(xdut_b.hold)=$&target_b fall=last
  let leak_b_us = 1e6 * (lost_b - t_loss)
else
  echo "Error: the hold node of B holds no offset or keeps more than 10% of it to the end"
end
let leak_us = leak_a_us
if leak_b_us gt leak_us
  let leak_us = leak_b_us
end

echo "vth_v = $&vth_v"
echo "stored_released_v = $&stored_a"
echo "stored_reset_v = $&stored_b"
echo "after_fall_released_v = $&after_fall_a"
echo "after_fall_reset_v = $&after_fall_b"
echo "final_released_v = $&final_a"
echo "final_reset_v = $&final_b"
echo "leak_released_us = $&leak_a_us"
echo "leak_reset_us = $&leak_b_us"
echo "leak_us = $&leak_us"
.endc
.end
