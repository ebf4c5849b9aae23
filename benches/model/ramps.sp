* model bench, ramps: threshold, ramp and replica delays and comparator lag at single-bit codes

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* settle, blank, phase and code pins of the slots (written by scripts/model_bench.py)
.include ramp_slots.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* reset released ahead of the first edge
Vrst rst_src 0 pwl(0 0 5n 0 6n {vdd})
Rrst rst_src rst_n 50
Xi_rst rst_n vss vss vdd vdd ref_rst sky130_fd_sc_hd__inv_2

* logic outputs and the settle pulse through kit buffers
Xb_settle settle_src vss vss vdd vdd settle sky130_fd_sc_hd__buf_2
Xb_phase phase_src vss vss vdd vdd phase sky130_fd_sc_hd__buf_2
Xb_blank blank_src vss vss vdd vdd blank sky130_fd_sc_hd__buf_2
Xb_en0 en_src0 vss vss vdd vdd en0 sky130_fd_sc_hd__buf_2
Xb_en1 en_src1 vss vss vdd vdd en1 sky130_fd_sc_hd__buf_2
Xb_en2 en_src2 vss vss vdd vdd en2 sky130_fd_sc_hd__buf_2
Xb_en3 en_src3 vss vss vdd vdd en3 sky130_fd_sc_hd__buf_2
Xb_en4 en_src4 vss vss vdd vdd en4 sky130_fd_sc_hd__buf_2
Xb_en5 en_src5 vss vss vdd vdd en5 sky130_fd_sc_hd__buf_2
Xb_en6 en_src6 vss vss vdd vdd en6 sky130_fd_sc_hd__buf_2
Xb_en7 en_src7 vss vss vdd vdd en7 sky130_fd_sc_hd__buf_2

* crossing and onset flags and the ramp resets, in the pulse former's own cells
* The delay line is left out, because its edges cost more time points than the ramps.
Xi_settle settle vss vss vdd vdd settle_n sky130_fd_sc_hd__inv_1
Xb_onset onset_cmp vss vss vdd vdd onset sky130_fd_sc_hd__buf_2
XF done vdd settle_n vss vss vdd vdd crossed sky130_fd_sc_hd__dfrtp_1
XL onset vdd settle_n vss vss vdd vdd led sky130_fd_sc_hd__dfrtp_1
Xo_reset crossed settle blank vss vss vdd vdd ramp_rst sky130_fd_sc_hd__or3_4
Xo_onset settle led blank vss vss vdd vdd onset_rst sky130_fd_sc_hd__or3_1
Cw_ramp_rst ramp_rst vss 10f
Cw_onset_rst onset_rst vss 5f

* trim 16
Vtrim_high trim_high 0 {vdd}

* blocks, wired as in the core, with I_ref through a meter
Xsource ramp iref_out ionset ramp_rst vss vss vss vss trim_high ibias ibias_onset vdd vss ramp_source
Xarray ramp ramp_rst en0 en1 en2 en3 en4 en5 en6 en7 vss cap_array
Vmeter iref_out iref 0
Xref iref vth phase settle ref_rst vdd vss period_ref
Xcomp ramp vth done ibias vdd vss ramp_rst comparator
Xonset ionset onset_rst vss onset_ramp
Xcomp_onset ionset vth onset_cmp ibias_onset vdd vss onset_rst comparator

.control
set num_threads=1
save v(settle) v(ramp_rst) v(onset_rst) v(ramp) v(ionset) v(vth) v(done) v(onset_cmp)
+ i(Vmeter)
* A 1 ns step put the code-8 crossing 0.34 ns early at tt, so the step is held to 0.5 ns.
tran 0.5n $&slot_stop
let half = half_level

* threshold: I_ref over the window from the end of settle at edge 1 to its end at edge 2
let window_start = -1
let window_end = -1
meas tran window_start when v(settle)=$&half fall=1
meas tran window_end when v(settle)=$&half fall=2
if (window_start lt 0) or (window_end le window_start)
  echo "Error: no integration window"
end
meas tran iref_avg avg i(Vmeter) from=$&window_start to=$&window_end
let window_ns = (window_end - window_start) * 1e9
let i_ref_ua = iref_avg * 1e6
echo "window_ns = $&window_ns"
echo "i_ref_ua = $&i_ref_ua"

* one code a slot, times from the start of the slot
* The ramps are timed to the threshold held before the release. A comparator's reset kicks the
* threshold node for about a nanosecond, and the code-1 ramp at a slow corner crossed inside the
* onset comparator's kick, which put the crossing 0.8 ns early. The kicks reach done, so they
* stay in the comparator lag.
let slot = 0
while slot lt slot_count
  let edge = slot_edges[slot]
  let slot_end = edge + slot_lengths[slot]
  let quiet = edge + 1n
  let vth_held = -1
  let release = -1
  let onset_release = -1
  let ramp_at_vth = -1
  let done_rise = -1
  let onset_at_vth = -1
  let onset_rise = -1
  meas tran vth_held find v(vth) at=$&quiet
  meas tran release when v(ramp_rst)=$&half fall=1 from=$&edge to=$&slot_end
  meas tran onset_release when v(onset_rst)=$&half fall=1 from=$&edge to=$&slot_end
  meas tran ramp_at_vth when v(ramp)=$&vth_held rise=1 from=$&release to=$&slot_end
  meas tran done_rise when v(done)=$&half rise=1 from=$&release to=$&slot_end
  meas tran onset_at_vth when v(ionset)=$&vth_held rise=1 from=$&onset_release to=$&slot_end
  meas tran onset_rise when v(onset_cmp)=$&half rise=1 from=$&onset_release to=$&slot_end
  let code = slot_codes[slot]
  if (vth_held le 0) or (release lt edge) or (onset_release lt edge) or (ramp_at_vth lt release) or (done_rise lt release) or (onset_at_vth lt onset_release) or (onset_rise lt onset_release)
    echo "Error: slot $&slot (code $&code) misses its threshold, a release or a crossing"
  end
  let release_ns = (release - edge) * 1e9
  let onset_release_ns = (onset_release - edge) * 1e9
  let ramp_ns = (ramp_at_vth - edge) * 1e9
  let done_ns = (done_rise - edge) * 1e9
  let onset_ramp_ns = (onset_at_vth - edge) * 1e9
  let onset_ns = (onset_rise - edge) * 1e9
  echo "slot $&slot code $&code release_ns $&release_ns onset_release_ns $&onset_release_ns ramp_ns $&ramp_ns done_ns $&done_ns onset_ramp_ns $&onset_ramp_ns onset_ns $&onset_ns vth_v $&vth_held"
  let slot = slot + 1
end
.endc

.end
