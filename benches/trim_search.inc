* trim search: three short transients that set trim for the bench that includes this file
*
* Each transient holds search_code (255) from reset and measures the lead-to-crossing time W in the
* fourth period, the first with a full integration behind its threshold. The step from code 255 to
* 256 is T - 2 W, so the search aims at W = T/2. The first run is at mid trim, the second at the code
* that the 1/I law gives, the third at its neighbour on the far side of the target.

.control
set num_threads=1
let half = 250e-9
let edge4 = 50e-9 + 3 * 500e-9
let gain16 = 0.8 + 0.4 * 16 / 31
save v(xcore.settle) v(xcore.xpulse.lead) v(xcore.done)
alterparam search=1

* mid trim
alterparam trim=16
reset
tran 1n 1.97u
meas tran release_a when v(xcore.settle)=0.9 fall=1 from=$&edge4
meas tran lead_a when v(xcore.xpulse.lead)=0.9 rise=1 from=$&edge4
meas tran cross_a when v(xcore.done)=0.9 rise=1 from=$&edge4
let delay_a = cross_a - release_a
let width_a = cross_a - lead_a

* code from the 1/I law
let gain = gain16 * delay_a / (half + lead_a - release_a)
let trim_b = floor((gain - 0.8) * 31 / 0.4 + 0.5)
let trim_b = trim_b * (trim_b gt 0)
let trim_b = trim_b - (trim_b - 31) * (trim_b gt 31)
alterparam trim=$&trim_b
reset
tran 1n 1.97u
meas tran lead_b when v(xcore.xpulse.lead)=0.9 rise=1 from=$&edge4
meas tran cross_b when v(xcore.done)=0.9 rise=1 from=$&edge4
let width_b = cross_b - lead_b

* neighbour on the far side of the target: a late crossing wants more current
let trim_c = trim_b + 1 - 2 * (width_b lt half)
let trim_c = trim_c + 2 * (trim_c lt 0) - 2 * (trim_c gt 31)
alterparam trim=$&trim_c
reset
tran 1n 1.97u
meas tran lead_c when v(xcore.xpulse.lead)=0.9 rise=1 from=$&edge4
meas tran cross_c when v(xcore.done)=0.9 rise=1 from=$&edge4
let width_c = cross_c - lead_c

* keep the better of the two
let trim_code = trim_b
if abs(width_c - half) lt abs(width_b - half)
  let trim_code = trim_c
end
let search_step_pct = 100 * abs(2 * half - 2 * width_b) / (2 * half)
echo "trim_code = $&trim_code"
alterparam trim=$&trim_code
alterparam search=0
destroy all
delete all
.endc
