* ramp-node capacitance of each code slot from its charging time, for the bench that includes
* this file after its transient
*
* The bench sets iramp (the charging current in A), codes (the code of each slot, with 0 and
* 255 among them) and release (the ramp release time of each slot). Each slot is timed from
* 0.1 V to 0.4 V on the ramp, before the next slot's release. The step between every two
* measured codes one apart is printed in LSB of the 0-to-255 span.

.control
let v_start = 0.1
let v_stop = 0.4
let slots = length(codes)
let c_ff = vector(slots)
let failed = 0
let k = 0
while k lt slots
  let from_time = release[k]
  let to_time = time[length(time) - 1]
  if k lt slots - 1
    let to_time = release[k + 1]
  end
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(ramp)=$&v_start rise=1 from=$&from_time to=$&to_time
  meas tran t_stop when v(ramp)=$&v_stop rise=1 from=$&from_time to=$&to_time
  if t_start lt 0
    let failed = 1
  end
  if t_stop lt 0
    let failed = 1
  end
  let c_ff[k] = 1e15 * iramp * (t_stop - t_start) / (v_stop - v_start)
  let k = k + 1
end

* span from codes 0 and 255
let low = -1
let high = -1
let k = 0
while k lt slots
  if codes[k] eq 0
    let low = k
  end
  if codes[k] eq 255
    let high = k
  end
  let k = k + 1
end
if low lt 0
  let failed = 1
end
if high lt 0
  let failed = 1
end

* a slot that misses a crossing, or a bench without codes 0 and 255, prints no figures
if failed eq 0
  let lsb_ff = (c_ff[high] - c_ff[low]) / 255
  let p_units = c_ff[low] / lsb_ff
  let k = 0
  while k lt slots
    let code = codes[k]
    let value = c_ff[k]
    echo c{$&code}_ff = $&value
    let k = k + 1
  end
  echo "lsb_ff = $&lsb_ff"
  echo "p_units = $&p_units"

  * steps, and the worst distance of a step from 1 LSB
  let step_dev_max_lsb = -1
  let k = 0
  while k lt slots
    let j = 0
    while j lt slots
      if codes[j] eq codes[k] + 1
        let code = codes[k]
        let upper = codes[j]
        let step_lsb = (c_ff[j] - c_ff[k]) / lsb_ff
        echo step_{$&code}_{$&upper}_lsb = $&step_lsb
        let deviation = abs(step_lsb - 1)
        if deviation gt step_dev_max_lsb
          let step_dev_max_lsb = deviation
        end
      end
      let j = j + 1
    end
    let k = k + 1
  end
  if step_dev_max_lsb ge 0
    echo "step_dev_max_lsb = $&step_dev_max_lsb"
  end
else
  echo "Error: cap_step: a slot misses 0.1 V or 0.4 V, or codes 0 and 255 are not both measured"
end
.endc
