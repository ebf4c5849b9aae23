* trim search and main transient of the bench that includes this file
*
* The search periods start at edge search_first, the first one after blank, and take search_code
* (255). The transient stops a fifth of a period ahead of each next edge, measures the onset-to-
* crossing time W of the period just run and sets the trim pins for the next one. The step from
* code 255 to 256 is T - 2 W, so the search aims at W = T/2. The first period runs at the
* harness's trim, the second at the code that the 1/I law gives, and the search then steps by one
* code toward the target until two neighbouring codes put W on either side of T/2. It keeps the
* closer of that pair. At a trim rail, or after search_periods periods, it says so and keeps the
* best code seen. Periods left over run at the kept code. The search runs inside the one transient
* because the co-simulated logic cannot be reset. The bench sets tstop and its own saves (the
* heater node and vhv among them) before this file, and may add stops of its own after the search.
*
* heater_delay, the time from the onset to the heater's falling edge, is taken in the last search
* period, which follows another lower-half period, so its pulse starts cleanly at the onset. It is
* left negative when that period crosses before its onset.

.include $ROOT/benches/driven_codes.inc

.control
set num_threads=1
let half = period / 2
let search_edge = first_edge + (search_first - 1) * period
save v(xcore.settle) v(xcore.xpulse.onset) v(xcore.done)
let stage = 0
while stage lt search_periods
  let stop_at = search_edge + (stage + 0.8) * period
  stop when time = $&stop_at
  let stage = stage + 1
end
tran 1n $&tstop

define trimbit(code, b) floor(code / 2^b) - 2 * floor(code / 2^(b + 1))
define trimgain(code) 0.8 + 0.4 * code / 31
let search_trims = vector(search_periods) * 0 - 1
let search_widths = vector(search_periods) * 0
let trim_now = trim_start
let trim_code = -1
let search_done = 0
let search_failed = 0
let stage = 0
while stage lt search_periods
  let window_start = search_edge + stage * period
  let window_stop = window_start + period
  let period_number = search_first + stage
  let release = -1
  let onset = -1
  let cross = -1
  meas tran release when v(xcore.settle)=$&logic_half fall=1 from=$&window_start to=$&window_stop
  meas tran onset when v(xcore.xpulse.onset)=$&logic_half rise=1 from=$&window_start to=$&window_stop
  meas tran cross when v(xcore.done)=$&logic_half rise=1 from=$&window_start to=$&window_stop
  if (release lt window_start) or (onset lt window_start) or (cross lt window_start)
    echo "Error: trim search period $&period_number has no release, onset or crossing"
    let search_failed = 1
  end
  let width = cross - onset
  let search_trims[stage] = trim_now
  let search_widths[stage] = width
  let width_ns = 1e9 * width
  echo "trim search period $&period_number: trim $&trim_now width $&width_ns ns"

  * heater turn-on delay, in the last period
  if stage eq search_periods - 1
    let heat_half = mean(v(vhv)) / 2
    let heater_on = -1
    if cross gt onset
      meas tran heater_on when v(heat)=$&heat_half fall=1 from=$&onset to=$&cross
    else
      echo "trim search: period $&period_number crossed before its onset and has no heater pulse"
    end
    let heater_delay = heater_on - onset
    let heater_delay_ns = 1e9 * heater_delay
    echo "heater_delay_ns = $&heater_delay_ns"
  end

  if (search_done eq 0) and (search_failed eq 0)
    * two neighbouring codes on either side of the target close the search
    let best = 0
    let bracket = -1
    let one = 0
    while one le stage
      if abs(search_widths[one] - half) lt abs(search_widths[best] - half)
        let best = one
      end
      let other = 0
      while other le stage
        if (search_trims[other] eq search_trims[one] + 1) and ((search_widths[one] gt half) ne (search_widths[other] gt half))
          let pick = one
          if abs(search_widths[other] - half) lt abs(search_widths[one] - half)
            let pick = other
          end
          if bracket lt 0
            let bracket = pick
          end
          if abs(search_widths[pick] - half) lt abs(search_widths[bracket] - half)
            let bracket = pick
          end
        end
        let other = other + 1
      end
      let one = one + 1
    end
    if bracket ge 0
      let trim_code = search_trims[bracket]
      let search_done = 1
      echo "trim search: bracketed, kept trim $&trim_code"
    end

    * next code: the 1/I law after the first period, then one code on toward the target
    * The ramp delay from the release scales as 1/I_ramp, and a late crossing wants more current.
    if search_done eq 0
      let direction = 2 * (width gt half) - 1
      let trim_next = trim_now + direction
      if stage eq 0
        let gain = trimgain(trim_now) * (cross - release) / (half + onset - release)
        let trim_next = floor((gain - 0.8) * 31 / 0.4 + 0.5)
        let trim_next = trim_next * (trim_next gt 0)
        let trim_next = trim_next - (trim_next - 31) * (trim_next gt 31)
        echo "trim search: the 1/I law gives trim $&trim_next"
      end
      let visited = 1
      while visited
        let visited = 0
        let one = 0
        while one le stage
          if search_trims[one] eq trim_next
            let visited = 1
          end
          let one = one + 1
        end
        if visited
          let trim_next = trim_next + direction
        end
      end
      if (trim_next lt 0) or (trim_next gt 31)
        let trim_code = search_trims[best]
        let search_done = 1
        echo "trim search: the target lies beyond the trim rail, kept trim $&trim_code"
      end
    end
    if (search_done eq 0) and (stage eq search_periods - 1)
      let trim_code = search_trims[best]
      let search_done = 1
      echo "trim search: no bracket within $&search_periods periods, kept the best trim $&trim_code"
    end
    if search_done
      let trim_next = trim_code
    end
  end
  if search_failed
    let trim_next = trim_now
  end

  let bit = 0
  while bit lt 5
    let level = vdd_level * trimbit(trim_next, bit)
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  let trim_now = trim_next
  resume
  let stage = stage + 1
end
if search_failed
  let trim_code = -1
end
echo "trim_code = $&trim_code"
.endc
