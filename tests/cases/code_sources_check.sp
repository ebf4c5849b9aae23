* code pins: the code taken at each edge, decoded from the PWL sources

.param vdd=1.8 period=500n first_edge=50n code_all=7
.include $ROOT/benches/code_sources.spice
.param code1=0 code2=511 code3=256 code4=255 code5=170 code6=85

.control
set num_threads=1
tran 1n 3u
let edge = 1
while edge le 6
  let sample_time = 50e-9 + (edge - 1) * 500e-9 - 10e-9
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
