* whole-circuit sequence of the whole benches: reset with the heater on, blank, code alternations
* and a missing edge

.include $ROOT/benches/harness.spice

* Edge 11 takes code 448, and the reset is asserted 0.3 T into its period, while that pulse is on.
* It is held for 10 periods with code 448 on the pins, so a circuit that let the code through
* would pulse during the hold. Edges 22 and 23 release the reset synchroniser, edge 24 is the first
* working edge, periods 24 to 26 are blank and edge 27 is the first live one.
.param t_reassert={first_edge + 10.3 * period} t_release={first_edge + 20.3 * period}
.param code11=448 code12=448 code13=448 code14=448 code15=448 code16=448 code17=448 code18=448
+ code19=448 code20=448 code21=448 code22=448 code23=448
+ code24=300 code25=100 code26=300 code27=100 code28=300 code29=100
+ code30=255 code31=256 code32=255 code33=200 code34=200 code35=448 code36=200

* Edge 33 is missing, so period 32 lasts two periods, period 33 has no onset and period 34
* sees a threshold integrated over two periods. Periods 33 and 34 are left out of the error, and
* the periods after them must be right again. The run ends with the lower-half pulse of edge 36.
.param gap=1 gap_edge=33

.csparam t_reassert={t_reassert} gap_edge={gap_edge}
.csparam code21={code21} code22={code22} code23={code23} code24={code24} code25={code25}
.csparam code26={code26} code27={code27} code28={code28} code29={code29} code30={code30}
.csparam code31={code31} code32={code32} code33={code33} code34={code34} code35={code35}
.csparam code36={code36}

.control
save v(heat) v(vhv) v(rst_n) v(xcore.xpulse.onset)
let tstop = first_edge + 35.6 * period
.endc

.include $ROOT/benches/trim_search.inc

* reset with the heater on
.control
let reset_from = t_reassert - period / 10
.endc

.include $ROOT/benches/reset_hold.inc

* duty from the period of the release to the end
.control
let first_period = 21
let last_period = 36
.endc

.include $ROOT/benches/duty_per_period.inc

.control
let duty_error_pct = 0
let blank_duty_pct = 0
let edge = first_period
while edge le last_period
  let index = edge - first_period
  let measured = duty_pct[index]
  let code = code$&edge
  let expected = 100 * code / 512
  if edge lt 27
    let expected = 0
    if measured gt blank_duty_pct
      let blank_duty_pct = measured
    end
  end
  let error = abs(measured - expected)
  if (edge ne gap_edge) and (edge ne gap_edge + 1)
    if error gt duty_error_pct
      let duty_error_pct = error
    end
  end
  echo "period $&edge code $&code duty $&measured %"
  let edge = edge + 1
end
if duty_pct[0] lt 0
  let duty_error_pct = 100
  let blank_duty_pct = 100
end
echo "duty_error_pct = $&duty_error_pct"
echo "blank_duty_pct = $&blank_duty_pct"
echo "reset_off_ns = $&reset_off_ns"
echo "reset_duty_pct = $&reset_duty_pct"
.endc
