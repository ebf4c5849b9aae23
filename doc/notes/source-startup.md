# Ramp source start-up

## Failure

Every unit source of ramp_source hangs from pbias, which carries about 1000 um2 of gate. pbias
comes up with vdd at power-up, and only the diode current (0.7 uA at ss_cold) pulls it down to
its working level. The testbench benches/blocks/source_startup.sp ramps vdd from 0 in 0.5 us
through 10 ohm, holds iramp, iref and ionset at 0.4 V, runs at trim 16 with ramp_rst low, and
loads both comparator biases with the comparator's own lvt diode, tail and second-stage gates.
It reads the time from vdd at 90% until I_ramp and I_ref both stay within 1% of their final
values (startup_us). On the old design (commit 8732819 with this bench,
`signoff sim benches/crossings/crossings.toml startup` at the 11 corners, schematic) startup_us
was 3.67 us at ff_hot to 6.06 us at ss_cold, and I_ramp reached 90% 4.88 us after vdd at ss_cold.

Two things set that time. The large-signal pull-down from vdd takes most of it. Near the end,
pbias settles with C/gm of the diode, about 0.5 us at ss_cold, so even a pull-down that leaves
pbias 10% off its final current needs about 1.2 us more to reach 1%.

## Fix

The pmos diode is now forty units in four copies of the reference branch, and XMnp four copies
of XMnd, so each unit carries the same current as before and pbias sits where it did. The
settling time constant at ss_cold falls to about 0.15 us. The copies are drawn separately and
not as one W=40 device, because the kit's corner shift of Vth depends on the drawn W. One W=40
diode moved I_ramp at ss_cold from 5.76 to 5.92 uA.

A start-up pull-down acts on pbias while it sits well above its working level.

| device | size | role |
| --- | --- | --- |
| XMsense_p | pfet W=1 L=2 | copy of the unit current, drain on sense |
| XMsense_n | nfet W=0.42 L=3 | sink from nbias, about 0.2 uA at tt |
| Xinv_sense | inv_1 | kick high while sense is low |
| XMkick | nfet W=0.42 L=2 | pulls pbias down with about 20 uA at ss_cold |

While the sense copy carries less than the sink, sense is low and kick pulls pbias down. The
static trip point lies at 35 to 44% of the working current at the sign-off corners and at 24 to
58% over all 11 corners (pbias 38 to 109 mV above its working level). In operation sense sits at
vdd and kick at vss, and the kick device takes 0.0005% of I_ref at most. The sense device is
short because its channel draws charge from sense as pbias falls, and a W=1 L=8 copy held
sense low long enough to overshoot pbias by 50 mV.

Note that the kick must trip well below the working current. At or above it, the kick becomes a
second loop on pbias that fights the diode.

## Attempts

Each attempt was one `signoff sim benches/crossings/crossings.toml startup` on the uncommitted
tree of that attempt (schematic). Attempts 1 and 2 and the first step of attempt 3 ran before
the testbench used Gear integration, so they are from the trapezoidal rule.

| attempt | change | startup_us tt / ss_cold / ss_hot / ff_hot |
| --- | --- | --- |
| 0 | kick W=0.42 L=1, sink L=5, sense W=1 L=8, ten-unit diode | never settled, I_ramp 8.32 against 7.88 uA at tt |
| 1 | sink L=12, kick L=2 | 2.46 / 3.26 (2.68 with Gear) / - / - |
| 2 | four-copy diode, kick L=4 | 0.88 / 1.12 / 1.15 / 0.69 |
| 3a | sense L=2, sink L=3 | 0.59 / 0.76 / 0.84 / 0.46 |
| 3b | kick L=2 (the design) | 0.26 / 0.20 / 0.42 / 0.37 |

In attempt 0 the sink was as strong as the sense copy at the working point, which is the
second-loop case above. The kick pulsed and left I_ramp 5.5% high at tt. Attempt 1 reached 90%
in 0.13 us at tt and 0.23 us at ss_cold, but the ten-unit diode then took over 2 us to settle
to 1%. With the sense and kick of the design and the ten-unit diode, startup_us was 0.08 us at
tt, where pbias happened to land within a few mV, and 1.08 to 1.30 us at the other three.

## Result

`signoff sim benches/crossings/crossings.toml startup` at the 11 corners on commit 5d09f9c,
schematic:

| corner | startup_us | I_ramp at 90% (us) | I_ramp (uA) | I_ramp/(8 I_ref) (%) | kick current (% of I_ref) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.26 | 0.09 | 7.88 | 99.97 | 0.00008 |
| ss_cold | 0.20 | 0.19 | 5.76 | 100.15 | 0.00006 |
| ss_hot | 0.42 | 0.19 | 6.03 | 100.10 | 0.00024 |
| ff_hot | 0.37 | 0.10 | 10.50 | 99.84 | 0.00032 |
| ff_hot_low | 0.30 | 0.10 | 7.70 | 99.78 | 0.00037 |
| sf_cold | 0.51 | 0.13 | 6.67 | 100.74 | 0.00005 |
| fs_cold | 0.54 | 0.22 | 6.21 | 99.18 | 0.00006 |
| sf_hot | 0.35 | 0.05 | 9.44 | 100.49 | 0.00049 |
| fs_hot | 0.45 | 0.14 | 8.96 | 99.44 | 0.00017 |
| ss_cold_rc_low | 0.49 | 0.19 | 7.55 | 100.13 | 0.00005 |
| ff_hot_rc_high | 0.18 | 0.05 | 8.02 | 99.82 | 0.00042 |

With 20 mismatch samples (`--samples 20`, same commit) startup_us is 0.10 to 0.47 us at tt,
0.21 to 0.58 us at ss_cold, 0.21 to 0.42 us at ff_hot and 0.40 to 0.60 us at sf_cold. The
kick current stays below 0.0004% of I_ref in every sample, so no sample leaves the kick on.
The reset must therefore be held for at least 1 us after vdd reaches 90% of its final value.

The steady state did not move. The source bench (`signoff sim benches/crossings/crossings.toml
source` at the 11 corners on commits 8732819 and 5e0fa3a) gives the same currents, ratios and
trim steps to within 0.1% at every corner. The supply current of the block rises by 3.15 uA at
tt (13.77 to 16.92 uA), and the overhead power of the power bench reads 266.4 uW at tt against
261 uW before. On commit 5e0fa3a the other benches read:

| bench | corner | figures |
| --- | --- | --- |
| pwm | tt | duty error 1.049%, duty at 0 0.901%, at 511 99.244%, step 0.223%, end steps 0.995 to 1.118 LSB |
| pwm | ss_cold | duty error 0.832%, duty at 0 0.683%, at 511 99.450%, step 0.538%, end steps 1.039 to 1.123 LSB |
| supply | ss_cold, ff_hot | heater current with vdd below 0.7 V 4.04 and 3.92 uA |
| matching | tt, 20 samples | ratio sigma 0.599%, offset sigma 1.79 mV at 0.22 V and 1.80 mV at 0.4 V |

The comparator offsets moved from 1.21 and 1.19 mV although the comparator did not change. The
mismatch draws follow the order of the instances, and the new devices shift every draw of the
comparator. With 14 idle devices appended to the old ramp_source, the old design also reads 1.79
and 1.80 mV. Over 60 samples the offset sigma at 0.22 V is 1.32 mV on the old design and 1.55 mV
on the new one, and the ratio sigma 0.77 and 0.80%.

## Simulation

The testbench uses Gear integration. With the trapezoidal rule at the project's setting,
I_ref rang by about 1% from one time point to the next for several us after power-up, and at
tt startup_us read 0.49 us. Against trapezoidal at reltol=1e-5 and a 0.5 ns step, the Gear
figure moves by 0.01 us or less at tt, ss_cold, ss_hot, ff_hot, sf_cold and fs_cold.

When pbias falls by 1 V in about 0.1 us, the kit's model drives the drain nodes of the unit
sources (sr, sb, sd) to about -6 V for some 100 ns, and the outputs carry nothing until those
nodes are back. The model gives these nodes almost no capacitance of their own while it hands
them part of the channel charge as the channel forms. This is most likely a model effect, but
the design is judged with it, and it is one reason the kick is not made stronger.
