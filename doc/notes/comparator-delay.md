# Comparator delay at a slow ramp

## Where the delay comes from

The comparator compares the ramp with vth in a PMOS pair loaded by a 2:1 mirror and the hold
device, drives out2 from out1 through MN2 against a copy of the bias current, and squares out2 up
in three inverters. The architecture allows 2 ns from the crossing to done at a 1 mV/ns ramp.

At such a slow ramp the delay that the testbench reads has two parts. One is the static trip
point less the threshold, divided by the slope, so 1 mV of offset is 1 ns. The other is the lag
of the stages behind the input, which the testbench now prints as lag_1mv_ns (the delay less
the offset over the slope). Only the lag is a delay for the duty cycle. A steady offset scales
with the code like the threshold does, so the trim takes it out as a gain error.

On the old design the two parts pulled apart. The store switch releases its channel charge onto
the 50 fF hold node as the store opens, the hold device then sinks a little less, and the trip
point came 2.7 mV early at tt and 4.8 mV early at ff_hot. The delay figure at 1 mV/ns looked
short because of that, while the lag was 4.2 ns at tt and 5.4 ns at ss_cold.

We took the following numbers from the kit's models at tt, at the balance point of the store.

| item | old design | note |
| --- | --- | --- |
| pair current and gm | 4.5 uA, 43.8 uS a side | gm/Id 9.8, Vsg 1.12 V |
| transconductance into out1 | 33 uS | 0.75 gm because of the 2:1 mirror |
| conductance of out1 | 1.09 uS | M2 0.45, M4 0.32, hold device 0.32 uS |
| first-stage gain | 30 | |
| out1 time constant (small signal) | 4.0 ns | about 4.3 fF on out1 |
| tail | 9.0 uA | in triode, 0.31 V across it against 0.28 V of Vdsat |
| second stage | 2.4 uA | off until out1 nears the balance point |

Slew is not what limits the first stage at 1 mV/ns. At 5 mV from the threshold the pair moves
about 0.2 uA into out1, against up to 6.7 uA that the tail could give. In a scratch deck (see
the attempts) with the switch charge cancelled, out1 reached its balance level 2.7 ns after the
crossing, out2 took another 2.4 ns to fall to 0.9 V, and the inverters took 0.3 ns. One more
femtofarad on out1 added 0.8 ns of lag, one on out2 added 0.3 ns, and 30% more tail current saved
0.5 ns.

The store ties speed to offset. Any mismatch in the pair or the mirror comes back as a change of
the stored current, which moves the point where MN2 trips by the current change over the gm of
MN2, and MN2 itself does not match the hold device exactly. Both errors reach the input divided
by the first-stage gain. A faster out1 needs more conductance on out1, so it gets a lower gain
and a larger residual offset. In the scratch deck, a 10 mV gate shift on each device in turn,
weighted by the kit's mismatch constants, gave the offset spread of the old design as about
1.4 mV (the matching bench read 1.79 mV), with M4 at 1.0 mV, MN2 at 0.5 mV, M3 and the hold
device at 0.45 mV each and each input device at about 0.37 mV.

## Faster variant

The variant of attempt 3 below changes the comparator as follows.

| change | reason |
| --- | --- |
| dummy switch of half size on the hold node, store switch twice as wide | takes back the channel charge, trip point within 0.6 mV of the threshold at tt |
| M3, M4, hold device and MN2 at L 0.35 instead of 0.5 | 2.3 uS on out1 instead of 1.1 uS at tt, first-stage gain 20 instead of 30 |
| input pair at L 0.35 in two fingers | lower Vt keeps the tail saturated, half the drain on out1 |
| tail 2.5 times the bias diode instead of 2 times | 11.5 uA at tt, the first stage now has its full current |
| minimum cascode on MN2, gate on vdd | keeps the swing of out2 off out1 |

The variant takes 30.8 uW at tt in the testbench, against 26.4 uW before, and 45.0 uW at
ff_hot (38.5 uW before). The second stage draws current only around the crossing, so that
figure is the tail and the bias diode.

## Testbench

benches/blocks/comparator_tb.sp used to release its ramps 10 ns after the start, before the store
had closed. It now integrates the threshold on two period_ref copies fed by ramp_source, holds
it, and keeps every comparator in reset until 560 ns, so the first decision follows a whole store
on the held threshold. Each case ends with a crossing flag that resets its ramp, as in the pulse
former. A fifth comparator on its own threshold sees the input creep through vth at 0.05 mV/ns
and gives the static trip point (offset_mv), from which lag_1mv_ns follows. Its input then rises
to 0.15 V above vth, and range_top_v is the lowest level of done from 5 ns after its trip to the
top of the input range.

## Attempts

Each attempt ran `signoff sim benches/crossings/crossings.toml comparator --corner
tt,ss_cold,ss_hot,ff_hot -j 2` and `signoff sim signoff/tauheat.toml matching --corner tt
--samples 20 -j 2` on its netlist. All figures are from the schematic. The table gives the delay
at 1 mV/ns, then the offset and the lag, at tt, ss_cold, ss_hot and ff_hot, and the offset
sigma at the lowest threshold.

| attempt | change | delay_1mv_ns | offset_mv | lag_1mv_ns | offset sigma |
| --- | --- | --- | --- | --- | --- |
| 0 | present design | 1.45, 3.95, 3.18, -1.14 | -2.73, -1.40, -1.80, -4.83 | 4.17, 5.35, 4.98, 3.70 | 1.79 mV |
| 1 | the first four rows of the variant's table | 2.19, 3.70, 2.68, 0.27 | -0.54, 0.01, -0.80, -2.28 | 2.73, 3.69, 3.48, 2.55 | 2.04 mV |
| 2 | 1 with a store switch of 0.42 um, no dummy and a 200 fF hold capacitor | 1.95, 3.37, 2.15, 1.40 | -0.98, -0.20, -1.28, -1.19 | 2.92, 3.57, 3.42, 2.59 | 2.90 mV, missed |
| 3 | 1 with the cascode on MN2 (the whole variant) | 2.12, 3.66, 2.74, 0.21 | -0.44, 0.18, -0.58, -2.22 | 2.56, 3.47, 3.32, 2.43 | 2.07 mV |

The same change on attempt 1 with the pair still at L 0.5 gave 2.79 mV in the matching bench,
so it is the larger hold capacitor, not the faster pair, that raised the spread in attempt 2. We
went back to 50 fF and the dummy.

Before these runs we tried other changes in a scratch deck that is not kept in the project. It
has one comparator for each slope on an ideal threshold at the corner's level, biased by
ramp_source, with a 150 ns store, and gives the lag at tt and ss_cold.

| variant | lag tt / ss_cold |
| --- | --- |
| old design | 4.24 / 5.41 ns |
| old design with the dummy switch | 4.46 / 5.72 ns |
| the same with the first inverter skewed up (wider PMOS, NMOS at L 0.5) | 4.88 / 6.14 ns |
| the same with the second stage at twice the current and MN2 twice as wide | 5.19 / 6.74 ns |
| dummy, pair in two fingers, tail at 2.5 times the diode | 3.83 / 4.97 ns |
| the same with mirror, hold device and MN2 at L 0.35 | 3.22 / 4.09 ns, offset sigma 1.87 mV |
| the same at L 0.25 | 2.95 / 3.76 ns, 1 of 20 matching samples beyond 20 mV |
| the same at L 0.15 | 2.32 / 3.28 ns, 3 of 20 beyond 20 mV, others up to 19 mV |
| second stage referred to a copy of the hold device instead of the bias | 4.41 / 4.98 ns |
| attempt 1 with the second stage as a mirror into the first inverter | 3.34 / 4.15 ns |
| attempt 3 with the tail at 8 and 12 times the diode (40 and 53 uW at tt) | 2.53 / 3.10 and 2.36 / 2.89 ns |

More tail current alone does little, because the second stage, whose current follows the bias
diode, then sets the lag, and the offset moves. Shorter devices on out1 buy speed only at the price of the matching row.

## The variant at the crossing corners

`signoff sim benches/crossings/crossings.toml comparator --corner
tt,ss_cold,ss_hot,ff_hot,ff_hot_low,sf_cold,fs_cold,sf_hot,fs_hot,ss_cold_rc_low,ff_hot_rc_high -j 2`
on the variant with the present testbench gave the table below (schematic). Delays
are in ns. Done stayed at vdd from 5 ns after the trip until the input reached 0.15 V above vth
at every corner, and its first rising edge after the release came within -0.2 to 5.9 ns of the
crossing in every case, so the input range holds.

| corner | vth | 1 mV/ns | 1.5 mV/ns | 5 mV/ns | 50 mV/ns | offset | lag at 1 mV/ns | done at top of range | power |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.377 V | 2.12 | 2.11 | 2.15 | 1.47 | -0.44 mV | 2.56 | 1.80 V | 30.8 uW |
| ss_cold | 0.233 V | 3.66 | 3.42 | 2.98 | 1.83 | 0.18 mV | 3.47 | 1.62 V | 20.2 uW |
| ss_hot | 0.244 V | 2.74 | 2.73 | 2.81 | 1.86 | -0.58 mV | 3.32 | 1.62 V | 21.7 uW |
| ff_hot | 0.601 V | 0.21 | 0.73 | 1.41 | 1.22 | -2.22 mV | 2.43 | 1.98 V | 45.0 uW |
| ff_hot_low | 0.441 V | 3.58 | 3.17 | 2.51 | 1.55 | 0.86 mV | 2.72 | 1.62 V | 25.9 uW |
| sf_cold | 0.317 V | 5.52 | 4.65 | 3.20 | 1.71 | 2.03 mV | 3.49 | 1.62 V | 20.2 uW |
| fs_cold | 0.299 V | 2.62 | 2.56 | 2.55 | 1.69 | -0.20 mV | 2.82 | 1.62 V | 23.0 uW |
| sf_hot | 0.450 V | 1.53 | 1.72 | 1.85 | 1.34 | -1.33 mV | 2.86 | 1.98 V | 39.0 uW |
| fs_hot | 0.431 V | -0.17 | 0.39 | 1.51 | 1.41 | -2.37 mV | 2.20 | 1.98 V | 42.2 uW |
| ss_cold_rc_low | 0.429 V | 5.91 | 5.20 | 3.84 | 2.27 | 2.05 mV | 3.86 | 1.62 V | 23.5 uW |
| ff_hot_rc_high | 0.326 V | 1.07 | 1.31 | 1.74 | 1.33 | -1.83 mV | 2.90 | 1.98 V | 35.2 uW |

The lag at 1 mV/ns is 2.2 to 3.9 ns over the 11 corners, against 3.7 to 5.4 ns for the old design
at the sign-off corners. The static trip point still moves from -2.4 to +2.1 mV with the corner,
and that is what makes the delay figure at 1 mV/ns range from -0.2 to 5.9 ns while the lag stays
within 1.7 ns. One cause is the mirror. M3 is drawn as one device of W 0.84 against 0.42 for M4,
and the kit's corner shift of Vth depends on W, so the stored current moves with the corner. At
the balance point M4 carried 1.75 uA and the hold device 2.36 uA at ss_cold, and 4.21 and 3.36 uA
at ff_hot. Drawing M3 as two separate devices of 0.42 might take most of this out, as it did for
the diode of ramp_source, but it was not tried. The matching bench
on the variant gave an offset sigma of 2.07 mV at 0.22 V and 2.01 mV at 0.4 V
(`signoff sim signoff/tauheat.toml matching --corner tt --samples 20 -j 2`).

## The variant in the whole circuit

`signoff sim signoff/tauheat.toml pwm --corner tt -j 1` and the same at ss_cold on the variant
(schematic with the extracted array) gave the figures below, with the old design's from
run C3 of the README beside them. Every row holds. The other benches of signoff/tauheat.toml (whole, power,
mismatch, testmode, supply, heater) and the pwm bench at ss_hot and ff_hot were not run on the new
comparator.

| figure | limit | tt old | tt new | ss_cold old | ss_cold new |
| --- | --- | --- | --- | --- | --- |
| duty error at codes 64 to 448 | 2% | 1.05% | 0.98% | 0.83% | 0.73% |
| duty at code 0 | 2% | 0.90% | 0.89% | 0.68% | 0.67% |
| duty at code 511 | 98% | 99.24% | 99.26% | 99.45% | 99.47% |
| step from 255 to 256 | 1% | 0.23% | 0.41% | 0.54% | 0.33% |
| end-code steps | 0.5 to 1.5 LSB | 1.00 to 1.13 | 1.00 to 1.10 | 1.01 to 1.12 | 1.02 to 1.11 |

The step at tt rose from 0.23% to 0.41%, within the 0.65% that half a trim step allows near mid
trim.

## Present design at the crossing corners

The same command on the present comparator (schematic) gave the table below. Done stayed at vdd
up to 0.15 V above vth at every corner.

| corner | vth | 1 mV/ns | 1.5 mV/ns | 5 mV/ns | 50 mV/ns | offset | lag at 1 mV/ns | power |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.377 V | 1.45 | 2.22 | 2.88 | 1.84 | -2.73 mV | 4.17 | 26.4 uW |
| ss_cold | 0.232 V | 3.95 | 4.21 | 3.94 | 2.26 | -1.40 mV | 5.35 | 17.3 uW |
| ss_hot | 0.244 V | 3.18 | 3.65 | 3.80 | 2.29 | -1.80 mV | 4.98 | 18.7 uW |
| ff_hot | 0.601 V | -1.14 | 0.34 | 2.02 | 1.58 | -4.83 mV | 3.69 | 38.5 uW |
| ff_hot_low | 0.440 V | 2.53 | 3.21 | 3.41 | 2.06 | -2.01 mV | 4.54 | 21.8 uW |
| sf_cold | 0.317 V | 5.39 | 5.27 | 4.31 | 2.31 | -0.35 mV | 5.74 | 16.9 uW |
| fs_cold | 0.299 V | 2.65 | 3.28 | 3.53 | 2.14 | -2.10 mV | 4.75 | 19.4 uW |
| sf_hot | 0.450 V | -0.27 | 0.93 | 2.28 | 1.66 | -4.05 mV | 3.77 | 33.7 uW |
| fs_hot | 0.430 V | -0.72 | 0.58 | 2.27 | 1.75 | -4.21 mV | 3.49 | 36.2 uW |
| ss_cold_rc_low | 0.429 V | 6.55 | 6.77 | 5.83 | 3.40 | -0.79 mV | 7.34 | 19.1 uW |
| ff_hot_rc_high | 0.326 V | -0.13 | 1.02 | 2.36 | 1.67 | -3.68 mV | 3.56 | 30.5 uW |

## Decision

We keep the present comparator. The variant cuts the lag by about a third (2.2 to 3.9 ns against
3.5 to 7.3 ns over the 11 corners), but it still misses 2 ns at every sign-off corner, and it
leaves the offset spread at 2.07 mV against the 2.2 mV of the project's matching row. A sigma
taken from 20 samples is uncertain by about 16%, so a margin of 6% could be lost to a different
draw, while the present 1.79 mV keeps 19%. The lag itself costs no specification row. At code 0
the onset replica's ramp is about as steep as the main ramp, so the two comparators' lags
largely cancel there, the trim takes out the mean of the rest, the part that varies with the
code is inside the measured duty error, and the pwm bench meets every row at the four
corners with the present design (run C3 of the README). The variant's step at tt also rose from
0.23% to 0.41%. The architecture's 2 ns therefore stays open in signoff/pending with both
designs' figures.

## What is left

The lag at 1 mV/ns is still above the 2 ns of the architecture at every sign-off corner. With
the store as it is, the lag and the residual offset trade against each other through the
conductance of out1, and the offset spread is already at 2.07 mV against the 2.2 mV of the
project's matching row. We did not try a second stage that stores its own trip point. It would
let out1 run at a much lower gain, but it adds a switch and a capacitor, draws current through
every reset and changes the architecture, so it needs its own review.

The comparator netlist carries no estimated wire load on its internal nodes. In the scratch deck,
0.5 fF on out1 and on out2 added 0.38 ns of lag at tt and 0.48 ns at ss_cold, so the figures
above are optimistic by about that much until the block is drawn.
