# The first live period after blank crossed late

In the pwm bench at ss_cold_rc_low (ss, 1.62 V, -20 C, res and cap low, vhv 5.5 V) the ramp of
the first live period crossed vth 267 ns after its release, and done rose 56 ns after that. Every
later period lagged by 8 ns. The trim search took its first estimate from that period, started 12
codes off, and kept a code that gave a step from 255 to 256 of 10.8% of the period. At sf_cold
and fs_cold the same fault left the step at 1.83% and 2.96%.

## Two causes

The comparators store their offsets whenever their ramp is in reset, and blank held both ramps
in reset. With two blank periods, the store ran through period 4 at the threshold of period 3.
The harness puts edges 1 to 3 only 50 ns apart, so that threshold was about 0.04 V, far below the
working level of 0.22 to 0.66 V, and the reset of a few ns ahead of the first live ramp is too
short to store again. A clock that runs irregularly before the reset is released does the same
on silicon.

With the store mended, the first live pulse was still about one code short at tt (0.93 LSB) and
at ss_cold_rc_low (1.15 LSB). blank falls about 2 ns ahead of settle, and the ramp resets took
blank directly, so they dropped for those 2 ns at the first live edge. The comparator gates left
the threshold, met the ramps and were parked back on vth, which moved the served threshold by
0.4% for that whole period (0.3776 V against 0.3790 V at tt). No later edge does this, because
the crossing flag holds the resets from the crossing to the next settle.

## Fix

- The logic blanks the heater for three full periods (periods 3, 4 and 5 in the benches). Period
  4 is a whole integration, and the comparators store at its threshold through period 5.
- The pulse former takes blank for the ramp resets at the rise of settle (a flip-flop set by
  rst_n), so they stay high from blank to the first release. The heater enable still takes blank
  directly.

## Trim search

The search now starts at edge 6, the first live one, and has five periods. The first runs at
mid trim and gives the 1/I estimate, and the search then steps one code at a time from that
estimate toward T/2 until two neighbouring codes lie on either side. It keeps the closer of the
two. At a trim rail, or after five periods, it says so and keeps the best code it has seen. The
bench's own codes start at edge 11. tests/test_trim_search.py runs the search on a behavioural
ramp with a known law: a known answer, first estimates two codes off on either side, a target
beyond either rail, a count that runs out, and a period with no crossing, which must fail.

## Row

The pwm bench repeats the first live period (code 255 at the starting trim) at edge 26, on the
same reference capacitor, and the row first_live_pulse holds the two duties within 1 LSB at every
sign-off corner.

## Results

`signoff sim benches/crossings/crossings.toml pwm --corner LIST -j 8` on commit 5669f20, schematic
with the extracted array:

| corner | 1/I estimate | kept trim | first pulse (LSB) | step 255 to 256 (%) |
| --- | --- | --- | --- | --- |
| tt | 18 | 18 | 0.003 | 0.11 |
| ss_cold | 17 | 17 | 0.034 | 0.64 |
| ss_hot | 17 | 17 | 0.105 | 0.33 |
| ff_hot | 19 | 19 | 0.037 | 0.04 |
| ff_hot_low | 19 | 19 | 0.013 | 0.58 |
| sf_cold | 18 | 19 | 0.026 | 0.51 |
| fs_cold | 19 | 19 | 0.117 | 0.58 |
| sf_hot | 17 | 18 | 0.032 | 0.47 |
| fs_hot | 18 | 18 | 0.017 | 0.01 |
| ss_cold_rc_low | 20 | 20 | 0.239 | 0.00 |
| ff_hot_rc_high | 17 | 17 | 0.050 | 0.09 |

Every search bracketed its target by its third period. The probe runs behind the second cause
(the threshold at each edge, with and without the flip-flop) were copies of the pwm run folder at
tt with more nodes saved, and are not kept.
