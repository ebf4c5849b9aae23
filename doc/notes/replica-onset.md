# Onset from a replica ramp

## Failure

The pulse of a code below 256 runs from the onset to the main ramp's crossing, so the duty at
code 0 is the pedestal D(0) − t_onset plus the output chain's distortion. The onset used to be
tap 25 of the pulse former's delay line, about 4 ns after the ramp release, and the schematic
carried estimated ramp loads that put p at 7 to 9 units. With the drawn array simulated from its
extraction, p is 12 units (C(0) = 244 fF against a mean step of 20.3 fF), most of it bottom-plate
wiring in series with the floating units and 47 fF of ramp wiring. The pwm bench then read a duty
of 2.16% at code 0 at tt, 2.20% at ss_cold and 2.70% at ff_hot, and 97.98% at code 511 at tt
(`signoff sim signoff/tauheat.toml pwm` on commit 465ca15 with the layout key, extracted array,
delay-line onset).

Moving the tap down the line does not track. The line delay is set by gate delay, while D(0)
is a share of the clock period: p·T/512 plus the comparator delay. The pulse_former bench put
the release-to-tap-25 time at 3.80 ns at tt, 2.88 ns at ss_cold and 2.74 ns at ff_hot, so
about 17 more cells would have been needed at tt and the spread between corners would have
stayed.

## Fix

The onset now comes from a second, small ramp. onset_ramp holds one MIM unit, reset from the
settle pulse to the ramp release. A copy of I_ref charges it from the release, and a second
comparator of the same design compares it with vth. Because vth = I_ref·T/C_ref, the replica
crosses after (C_onset/C_ref)·T plus one comparator delay, the same law as the main ramp's
D(0) = (p/512)·T plus one comparator delay. With one unit plus the comparator gate and the
reset switch, the onset comes a few ns ahead of the code-0 crossing. vth goes on the
comparator's diode side, so the comparator's output falls at the replica's crossing and the
pulse former inverts it. The replica is reset again from its crossing to the next settle
pulse, so it never runs into vdd.

The delay line now ends at tap 15 (the end of settle), and its second group starts from an and2
with tap0, so the falling clock edge clears it in two groups side by side.

## Result

`signoff sim signoff/tauheat.toml pwm` at each corner on commit 49b5a2f, extracted array:

| corner | code-0 pulse (ns) | duty at 0 (%) | duty at 511 (%) | duty error (%) | trim code |
| --- | --- | --- | --- | --- | --- |
| tt | 3.74 | 0.749 | 99.398 | 0.908 | 18 |
| ss_cold | 2.77 | 0.553 | 99.599 | 0.948 | 18 |
| ss_hot | 2.16 | 0.432 | 99.697 | 0.668 | 14 |
| ff_hot | 5.50 | 1.100 | 99.067 | 1.227 | 17 |

The remaining spread of the code-0 pulse follows the capacitor corner. Most of p is wiring and
junction capacitance, which does not move with the MIM corner, while the replica and C_ref are
MIM, so D(0) falls by a few percent at cap high and rises at cap low.

The run time fell as well. At tt the pwm bench took 44,509 time points with the parallel clear
and 25 cells, against 52,923 for the rippling line (the same run.sp with the old pulse former,
commit bb8e863, schematic array), and 200 s against 288 s of wall time with the replica and the
shorter line (extracted array, runs sharing the cores).

The comparator was then replaced by one that stores its offset during the reset (see the note on
the mismatch spread), and both comparators use it. In run C3 of the README (extracted array,
schematic elsewhere) the duty at code 0 is 0.68 to 1.18% over the four corners and every end
step is 1.00 to 1.13 LSB.
