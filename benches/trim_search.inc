* trim search and main transient of the bench that includes this file
*
* Edges 5, 6 and 7 take search_code (255), and the first two periods are blank. The transient stops
* a fifth of a period ahead of edges 6, 7 and 8, measures the onset-to-crossing time W of the
* period just run and sets the trim pins for the next one. The step from code 255 to 256 is T - 2 W,
* so the search aims at W = T/2: period 5 runs at mid trim, period 6 at the code that the 1/I law
* gives and period 7 at its neighbour on the far side of the target, and the better of the last two
* is kept from edge 8 on. The search runs inside the one transient because the co-simulated logic
* cannot be reset. The bench sets tstop and its own saves (the heater node and vhv among them)
* before this file.
*
* Period 7 follows another lower-half period, so its heater pulse starts cleanly at the onset,
* and heater_delay, the time from that tap to the heater's falling edge, is taken there. A period 7
* that crosses before its onset has no pulse, and heater_delay is then left negative.

.control
set num_threads=1
let half = period / 2
let gain16 = 0.8 + 0.4 * 16 / 31
let edge5 = first_edge + 4 * period
let stop6 = edge5 + 0.8 * period
let stop7 = stop6 + period
let stop8 = stop7 + period
save v(xcore.settle) v(xcore.xpulse.onset) v(xcore.done)
stop when time = $&stop6
stop when time = $&stop7
stop when time = $&stop8
tran 1n $&tstop

* periods 5, 6 and 7
define trimbit(code, b) floor(code / 2^b) - 2 * floor(code / 2^(b + 1))
let stage = 0
while stage lt 3
  let window_start = edge5 + stage * period
  let window_stop = window_start + period
  let release = -1
  let onset = -1
  let cross = -1
  meas tran release when v(xcore.settle)=0.9 fall=1 from=$&window_start to=$&window_stop
  meas tran onset when v(xcore.xpulse.onset)=0.9 rise=1 from=$&window_start to=$&window_stop
  meas tran cross when v(xcore.done)=0.9 rise=1 from=$&window_start to=$&window_stop
  if (release lt 0) or (onset lt 0) or (cross lt 0)
    echo "trim search: no crossing in period 5 + $&stage"
  end
  let width = cross - onset

  * mid trim, then the code from the 1/I law
  if stage eq 0
    let gain = gain16 * (cross - release) / (half + onset - release)
    let trim_b = floor((gain - 0.8) * 31 / 0.4 + 0.5)
    let trim_b = trim_b * (trim_b gt 0)
    let trim_b = trim_b - (trim_b - 31) * (trim_b gt 31)
    let trim_next = trim_b
  end

  * then its neighbour on the far side: a late crossing wants more current
  if stage eq 1
    let width_b = width
    let trim_c = trim_b + 1 - 2 * (width_b lt half)
    let trim_c = trim_c + 2 * (trim_c lt 0) - 2 * (trim_c gt 31)
    let trim_next = trim_c
  end

  * then the better of the two, and the heater's turn-on delay
  if stage eq 2
    let trim_next = trim_b
    if abs(width - half) lt abs(width_b - half)
      let trim_next = trim_c
    end
    let trim_code = trim_next
    echo "trim_code = $&trim_code"
    let heat_half = mean(v(vhv)) / 2
    let heater_on = -1
    if cross gt onset
      meas tran heater_on when v(heat)=$&heat_half fall=1 from=$&onset to=$&cross
    else
      echo "trim search: period 7 crossed before its onset and has no heater pulse"
    end
    let heater_delay = heater_on - onset
    let heater_delay_ns = 1e9 * heater_delay
    echo "heater_delay_ns = $&heater_delay_ns"
  end

  let bit = 0
  while bit lt 5
    let level = vdd_level * trimbit(trim_next, bit)
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  resume
  let stage = stage + 1
end
.endc
