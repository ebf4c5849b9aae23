* ramp-node capacitance of each code slot from its charging time, for the bench that includes
* this file after its transient
*
* The bench sets iramp (the charging current in A) and release (the ramp release time of the
* slots at codes 0, 127, 128 and 255). Each slot is timed from 0.1 V to 0.4 V on the ramp.

.control
let v_start = 0.1
let v_stop = 0.4
let c_ff = vector(4)
let failed = 0
let k = 0
while k lt 4
  let from_time = release[k]
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(ramp)=$&v_start rise=1 from=$&from_time
  meas tran t_stop when v(ramp)=$&v_stop rise=1 from=$&from_time
  if t_start lt 0
    let failed = 1
  end
  if t_stop lt 0
    let failed = 1
  end
  let c_ff[k] = 1e15 * iramp * (t_stop - t_start) / (v_stop - v_start)
  let k = k + 1
end

* a slot that never crosses prints no figures
if failed eq 0
  let c0_ff = c_ff[0]
  let c127_ff = c_ff[1]
  let c128_ff = c_ff[2]
  let c255_ff = c_ff[3]
  let lsb_ff = (c255_ff - c0_ff) / 255
  let step_127_128_lsb = (c128_ff - c127_ff) / lsb_ff
  let p_units = c0_ff / lsb_ff
  echo "c0_ff = $&c0_ff"
  echo "c127_ff = $&c127_ff"
  echo "c128_ff = $&c128_ff"
  echo "c255_ff = $&c255_ff"
  echo "lsb_ff = $&lsb_ff"
  echo "p_units = $&p_units"
  echo "step_127_128_lsb = $&step_127_128_lsb"
else
  echo "Error: cap_step: the ramp misses 0.1 V or 0.4 V in a slot"
end
.endc
