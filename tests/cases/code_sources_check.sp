* code pins: the code taken at each edge, decoded from the PWL sources

.param vdd=1.8 period=500n first_edge=50n code_all=7
.include $ROOT/benches/code_sources.spice
.param code4=0 code5=511 code6=256 code7=255 code8=170 code9=85
.csparam period={period} first_edge={first_edge}

.control
set num_threads=1
let tstop = first_edge + 9 * period
tran 1n $&tstop
let edge = 4
while edge le 9
  let sample_time = first_edge + (edge - 1) * period - 10e-9
  let value = 0
  let bit = 8
  while bit ge 0
    let level = -1
    meas tran level find v(code$&bit) at=$&sample_time
    let value = 2 * value + (level gt 0.9)
    let bit = bit - 1
  end
  echo "code $&edge = $&value"
  let edge = edge + 1
end
.endc

.end
