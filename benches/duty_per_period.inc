* heater duty of each period, for the bench that includes this file after its main transient
*
* The bench sets first_period and last_period (clock edge numbers), and heater_delay, the time
* from an onset to the heater's falling edge when a lower-half pulse starts there (the trim
* search measures it). A circuit that gives no lower-half pulse still gets its duty measured, and
* the split below then falls on the onset itself. Each pulse is measured between its own edges
* through vhv/2 and belongs to the period of the tap before its falling edge, so an upper-half
* pulse keeps its tail past the next tap. duty_pct[k] is the on time of period first_period + k
* over one clock period. The last period may end with the data, as long as its pulse does.
*
* An upper-half pulse followed by a lower-half code has no edge between the two, because the
* heater stays on through the tap. A pulse still on merge_margin after the next tap's turn-on
* point is therefore split there, and the rest belongs to the next period. A pulse with no end
* before tstop is an error.

.control
let heat_half = mean(v(vhv)) / 2
let heat_margin = heat_half / 10
let merge_margin = 2e-9
let measure_failed = 0
if (heater_delay le 0) or (heater_delay gt period / 10)
  echo "no turn-on delay of the heater from the trim search, so joined pulses are split at the onset"
  let heater_delay = 0
end

* onset offset from its clock edge, the same for every period
* The onset is held off while the logic blanks the heater, so the first one can come some
* periods after first_period. Its offset is taken from the edge just before it.
let edge_first = first_edge + (first_period - 1) * period
let onset_first = -1
meas tran onset_first when v(xcore.xpulse.onset)=0.9 rise=1 from=$&edge_first
if onset_first lt edge_first
  echo "Error: no onset tap after clock edge $&first_period"
  let measure_failed = 1
  let onset_first = edge_first
end
let onset_offset = onset_first - edge_first - floor((onset_first - edge_first) / period) * period
if onset_offset gt period / 4
  echo "Error: the onset tap lies more than a quarter period after its clock edge"
  let measure_failed = 1
end

let heat_first = -1e9
meas tran heat_first find v(heat) at=$&onset_first
if heat_first lt -1e8
  echo "Error: no heater node"
  let measure_failed = 1
end

let data_end = time[length(time) - 1]
let periods = last_period - first_period + 1
let duty_pct = vector(periods) * 0 - 1
let carry_from = -1
let carry_to = -1
let counted_to = 0
let k = 0
while (k lt periods) and (measure_failed eq 0)
  let tap = edge_first + k * period + onset_offset
  let next_tap = tap + period
  let split_at = next_tap + heater_delay
  let search_to = next_tap
  if search_to gt data_end
    let search_to = data_end
  end
  let on_time = 0
  let position = tap
  if counted_to gt position
    let position = counted_to
  end

  * a pulse in flight at the first tap belongs to the period before
  if k eq 0
    let level = heat_half
    meas tran level find v(heat) at=$&position
    if level lt heat_half
      let pulse_stop = -1
      meas tran pulse_stop when v(heat)=$&heat_half rise=1 from=$&position
      let position = pulse_stop
      if pulse_stop lt tap
        echo "Error: the heater is on from before period $&first_period to the end"
        let measure_failed = 1
      end
    end
  end

  * every pulse that starts in this period
  let searching = 1 - measure_failed
  while searching
    let pulse_start = -1
    let pulse_stop = -1
    if carry_from ge 0
      let pulse_start = carry_from
      let pulse_stop = carry_to
      let carry_from = -1
    else
      if position ge search_to
        break
      end
      let lowest = heat_half
      meas tran lowest min v(heat) from=$&position to=$&search_to
      if lowest ge heat_half - heat_margin
        break
      end
      meas tran pulse_start when v(heat)=$&heat_half fall=1 from=$&position to=$&search_to
      let pulse_end = -1
      meas tran pulse_end when v(heat)=$&heat_half rise=1 from=$&pulse_start
      let pulse_stop = pulse_end
      if (pulse_start lt position) or (pulse_stop le pulse_start)
        let period_number = first_period + k
        echo "Error: the heater pulse of period $&period_number has no end"
        let measure_failed = 1
        break
      end
    end

    * still on past the next turn-on point: the next period's pulse has joined this one
    if pulse_stop gt split_at + merge_margin
      let on_time = on_time + split_at - pulse_start
      let carry_from = split_at
      let carry_to = pulse_stop
      break
    end
    let on_time = on_time + pulse_stop - pulse_start
    let position = pulse_stop
    let counted_to = pulse_stop
  end

  if measure_failed eq 0
    let duty_pct[k] = 100 * on_time / period
  end
  let k = k + 1
end

if measure_failed
  let duty_pct = vector(periods) * 0 - 1
  echo "Error: heater duty not measured"
end
.endc
