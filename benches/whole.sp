* whole: the whole macro through reset, blanking, code alternations and a missing clock edge

.include $ROOT/benches/harness.spice

* reset held for the first 10 periods; edges 11 and 12 release the reset synchroniser, edge 13 is
* the first working edge and the heater stays blank until edge 15
.param t_release={first_edge + 9.5 * period}
.param code13=100 code14=300
+ code15=100 code16=300 code17=100 code18=300 code19=255 code20=256 code21=255 code22=256
+ code23=200 code24=200 code25=200 code26=200 code27=448

* edge 24 is missing; window 24 has no lead tap and window 25 sees a threshold integrated over
* two periods, so both are left out of the error and the periods after them must be right again
.param gap=1 gap_edge=24

.csparam code13={code13} code14={code14} code15={code15} code16={code16} code17={code17}
.csparam code18={code18} code19={code19} code20={code20} code21={code21} code22={code22}
.csparam code23={code23} code24={code24} code25={code25} code26={code26} code27={code27}

.include $ROOT/benches/trim_search.inc

.control
save v(heat) v(vhv) v(xcore.xpulse.lead)
tran 1n 13.6u
let first_period = 13
let last_period = 27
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
  if edge lt 15
    let expected = 0
    if measured gt blank_duty_pct
      let blank_duty_pct = measured
    end
  end
  let error = abs(measured - expected)
  if (edge ne 24) and (edge ne 25)
    if error gt duty_error_pct
      let duty_error_pct = error
    end
  end
  echo "period $&edge code $&code duty $&measured %"
  let edge = edge + 1
end
echo "duty_error_pct = $&duty_error_pct"
echo "blank_duty_pct = $&blank_duty_pct"
.endc

.end
