* whole: the whole macro through reset, blanking, code alternations and a missing clock edge

.include $ROOT/benches/harness.spice

* After the trim search the reset is asserted a fifth of a period ahead of edge 8 and held for
* 10 periods. Edges 18 and 19 release the reset synchroniser, edge 20 is the first working edge
* and the heater stays blank until edge 22.
.param t_reassert={first_edge + 6.8 * period} t_release={first_edge + 16.8 * period}
.param code8=0 code9=0 code10=0 code11=0 code12=0 code13=0 code14=0 code15=0 code16=0 code17=0
+ code18=0 code19=0 code20=100 code21=300
+ code22=100 code23=300 code24=100 code25=255 code26=256 code27=255 code28=200 code29=200
+ code30=448 code31=200

* Edge 28 is missing, so period 27 lasts two periods, period 28 has no onset and period 29
* sees a threshold integrated over two periods. Periods 28 and 29 are left out of the error, and
* the periods after them must be right again. The run ends with the lower-half pulse of edge 31.
.param gap=1 gap_edge=28

.csparam code20={code20} code21={code21} code22={code22} code23={code23} code24={code24}
.csparam code25={code25} code26={code26} code27={code27} code28={code28} code29={code29}
.csparam code30={code30} code31={code31} gap_edge={gap_edge}

.control
save v(heat) v(vhv) v(xcore.xpulse.onset)
let tstop = first_edge + 30.6 * period
.endc

.include $ROOT/benches/trim_search.inc

.control
let first_period = 20
let last_period = 31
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
  if edge lt 22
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
end
echo "duty_error_pct = $&duty_error_pct"
echo "blank_duty_pct = $&blank_duty_pct"
.endc

.end
