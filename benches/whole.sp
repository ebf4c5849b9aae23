* whole: the whole macro through reset, blanking, code alternations and a missing clock edge

.include $ROOT/benches/harness.spice

* After the trim search the reset is asserted 100 ns ahead of edge 8 and held for 10 periods.
* Edges 18 and 19 release the reset synchroniser, edge 20 is the first working edge and the heater
* stays blank until edge 22.
.param t_reassert={first_edge + 7 * period - 100n} t_release={first_edge + 17 * period - 100n}
.param code8=0 code9=0 code10=0 code11=0 code12=0 code13=0 code14=0 code15=0 code16=0 code17=0
+ code18=0 code19=0 code20=100 code21=300
+ code22=100 code23=300 code24=100 code25=300 code26=255 code27=256 code28=255 code29=256
+ code30=200 code31=200 code32=200 code33=200 code34=448

* edge 31 is missing; window 31 has no onset tap and window 32 sees a threshold integrated over
* two periods, so both are left out of the error and the periods after them must be right again
.param gap=1 gap_edge=31

.csparam code20={code20} code21={code21} code22={code22} code23={code23} code24={code24}
.csparam code25={code25} code26={code26} code27={code27} code28={code28} code29={code29}
.csparam code30={code30} code31={code31} code32={code32} code33={code33} code34={code34}

.control
save v(heat) v(vhv) v(xcore.xpulse.onset)
let tstop = 17.1e-6
.endc

.include $ROOT/benches/trim_search.inc

.control
let first_period = 20
let last_period = 34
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
  if (edge ne 31) and (edge ne 32)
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
