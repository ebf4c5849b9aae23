# Heat sense without the edge kick

## Design

heat_on tells the test counter when the heater is on. heat swings from about 0.03 V to vhv with
a falling edge of 0.08 to 0.11 ns (the switch turning on) and a rising edge of about 1.5 ns (the
heater and line charging). We bring it into the vdd domain through a native 5 V NMOS with its
gate on vdd, so no gate in the sense path sees heat directly.

| device | type | W (um) | L (um) | what it does |
| --- | --- | --- | --- | --- |
| XMpass | nfet_05v0_nvt | 1 | 0.9 | passes heat to sensed up to 0.3 or 0.4 V below vdd, off above |
| XMkeep | pfet_01v8 | 0.42 | 4 | lifts sensed the rest of the way to vdd once sensed_n is low |
| XMb1p, XMb1n | 01v8 inverter | 0.84, 0.42 | 0.15 | sensed to sensed_n |
| XMb2p, XMb2n | 01v8 inverter | 0.84, 0.42 | 0.15 | sensed_n to heat_on_n |
| XMb3p, XMb3n | 01v8 inverter | 2, 1 | 0.15 | heat_on_n to heat_on, the counter's clock pin |

While the heater is on, XMpass conducts and sensed sits at the heat level. When the heater turns
off, sensed follows heat up through XMpass until XMpass runs out of gate drive. Driven with 1 uA,
XMpass still lifts sensed to 1.23 V at fs_cold, 1.24 V at ss_cold and 1.70 V at ff_hot, against
an XMb1 trip point of 0.68 to 0.97 V (operating points at tt, ss_cold, ff_hot, sf_cold and
fs_cold). A thick nfet in its place stops at 0.60 V at ss_cold and 0.55 V at fs_cold, below the
trip point, which is why the pass device is native. XMb1 flips, the keeper pulls sensed to vdd,
and XMpass is then off with no gate drive and its source at vdd. With heat at 5.5 V it leaks 0.36 nA at ff_hot. When the heater turns on
again, XMpass turns on as heat falls below vdd less its threshold and pulls sensed down with
heat. At 0.8 V on sensed it sinks 6 (ff_hot) to 22 (sf_cold) times the keeper current, so the
keeper delays that edge only a little.

heat_on changes when heat crosses the XMb1 trip point, which lies where the trip point of the
thick inverter used to be (0.66 to 1.07 V at the same five corners). Above vdd, heat couples
into sensed only across the off XMpass. Note that sensed now falls with the 0.1 ns heat edge.
This pulls sensed_n 0.08 to 0.13 V below vss through the gate-drain capacitance of XMb1 before
sensed_n rises, which is the largest excursion left on any node that drives a thin gate.

## The fault

The previous sense stage was a thick-oxide inverter (XMsp 2/0.5, XMsn 0.42/1) with heat on both
gates, driving XMb1. When heat fell, XMsn turned off and XMsp turned on within about 0.1 ns, and
the gate-drain and channel charge of both devices pulled sensed 0.63 to 0.81 V below vss. The
XMsn drain junction clamped it there, forward-biased at every edge. When heat rose, at 1.62 V
both thick devices were off together for part of the edge (thresholds 0.89 and 1.03 V at ss_cold),
so sensed floated and was lifted 0.13 to 0.32 V above vdd. At ff_hot the XMb1p gate saw 2.66 V
from its source at vdd.

## Attempts

Every attempt was run with the output testbench at ss_cold and ff_hot, on the schematic and with
the sensed figures of the testbench below. Each entry gives the figure at ss_cold / ff_hot.

| change | sensed over vdd (V) | sensed under vss (V) | sense_min_pulse_ns | sense_min_gap_ns |
| --- | --- | --- | --- | --- |
| none (the previous design) | 0.32 / 0.14 | 0.81 / 0.68 | 0.4 / 0.6 | 0.8 / 0.6 |
| MIM capacitor of 3 x 3 um on sensed | 0.05 / 0.07 | 0.19 / 0.25 | 1.5 / 0.6 | 1.5 / 0.8 |
| xhigh poly resistor, 0.35 x 9 um, into both gates | 0.28 / 0.10 | 0.28 / 0.23 | 1.0 / 0.6 | 1.0 / 0.8 |
| xhigh poly resistor, 0.35 x 3.5 um, into both gates | 0.30 / 0.15 | 0.43 / 0.46 | 0.6 / 0.6 | 0.8 / 0.6 |
| the 3.5 um resistor and a 2 x 2 um MIM capacitor on sensed | 0.09 / 0.10 | 0.23 / 0.29 | 1.0 / 0.6 | 1.0 / 0.8 |
| the 3.5 um resistor into the XMsp gate only | 0.22 / 0.08 | 0.79 / 0.65 | 0.6 / 0.6 | 0.8 / 0.6 |
| native pass device and keeper (the design) | 0.04 / 0.04 | 0 / 0 | 0.4 / 0.6 | 0.8 / 0.6 |

A capacitor or a slower gate edge trades the kick for speed at the same rate, because the thick
inverter is weak at 1.62 V. With enough of either to bring the kick near 0.2 V, heat_on missed
the short pulses at ss_cold.

## Results

Both runs use the output testbench of commit 5e8c4d5, on the schematic, with
`signoff sim benches/crossings/crossings.toml output --corner ... -j 2` (one core for each run).
The run after is commit 5e8c4d5 itself. The run before used heater_switch.spice of commit
2a8693c, with the heat_on_n probe removed from the bench because that node did not exist, so its
buffer figures cover sensed_n alone. Each entry gives before / after. sensed drives XMb1, and the
buffer figures cover sensed_n and heat_on_n. Every figure is the largest excursion past the rail
over the whole run.

| corner | sensed over vdd (V) | sensed under vss (V) | buffer over vdd (V) | buffer under vss (V) | sense_min_pulse_ns | sense_min_gap_ns | delay_rise_ns | delay_fall_ns | overhead_uw |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.23 / 0.04 | 0.73 / 0 | 0.07 / 0.07 | 0.01 / 0.10 | 0.6 / 0.6 | 0.6 / 0.6 | 0.995 / 0.995 | 1.455 / 1.455 | 176.5 / 176.4 |
| ss_cold | 0.32 / 0.04 | 0.81 / 0 | 0.08 / 0.09 | 0.04 / 0.13 | 0.4 / 0.4 | 0.8 / 0.8 | 0.986 / 0.986 | 1.511 / 1.510 | 199.1 / 199.0 |
| ss_hot | 0.28 / 0.03 | 0.65 / 0 | 0.06 / 0.07 | 0.02 / 0.11 | 0.8 / 0.8 | 0.6 / 0.6 | 1.332 / 1.331 | 1.714 / 1.714 | 162.1 / 162.1 |
| ff_hot | 0.14 / 0.04 | 0.68 / 0 | 0.07 / 0.05 | 0.01 / 0.09 | 0.6 / 0.6 | 0.6 / 0.6 | 0.944 / 0.944 | 1.439 / 1.439 | 228.9 / 228.8 |
| ff_hot_low | 0.20 / 0.03 | 0.65 / 0 | 0.06 / 0.06 | 0.01 / 0.08 | 0.6 / 0.6 | 0.6 / 0.6 | 1.112 / 1.112 | 1.556 / 1.556 | 158.5 / 158.4 |
| sf_cold | 0.28 / 0.04 | 0.78 / 0 | 0.06 / 0.07 | 0.02 / 0.10 | 0.4 / 0.4 | 0.8 / 0.8 | 0.874 / 0.874 | 1.412 / 1.411 | 198.8 / 198.7 |
| fs_cold | 0.30 / 0.04 | 0.81 / 0 | 0.09 / 0.09 | 0.03 / 0.12 | 0.4 / 0.4 | 0.6 / 0.6 | 0.947 / 0.947 | 1.475 / 1.475 | 200.6 / 200.5 |
| sf_hot | 0.14 / 0.02 | 0.63 / 0 | 0.06 / 0.05 | 0.01 / 0.10 | 0.6 / 0.6 | 0.6 / 0.6 | 1.140 / 1.140 | 1.543 / 1.543 | 157.6 / 157.6 |
| fs_hot | 0.13 / 0.03 | 0.64 / 0 | 0.09 / 0.07 | 0.01 / 0.10 | 0.8 / 0.8 | 0.6 / 0.6 | 1.199 / 1.199 | 1.577 / 1.577 | 163.1 / 163.1 |
| ss_cold_rc_low | 0.32 / 0.04 | 0.81 / 0 | 0.08 / 0.09 | 0.04 / 0.13 | 0.4 / 0.4 | 0.8 / 0.8 | 0.986 / 0.986 | 1.511 / 1.510 | 199.1 / 199.0 |
| ff_hot_rc_high | 0.14 / 0.04 | 0.68 / 0 | 0.07 / 0.05 | 0.01 / 0.09 | 0.6 / 0.6 | 0.6 / 0.6 | 0.944 / 0.944 | 1.439 / 1.439 | 228.9 / 228.8 |

The targets are 0.2 V past either rail on every node that drives a thin gate, and 0.3 V of
forward bias on every drain junction in the sense path. The drains on sensed belong to XMpass
(n+ on the substrate) and XMkeep (p+ in the vdd well), so the sensed figures are their forward
bias. heat_on stays within 0.07 V of the rails before and after (waveforms of the same decks).
heat never falls below 0 V, so the XMpass drain on heat is never forward-biased. The pulse, gap
and delay figures and min_pulse_ns and min_gap_ns are unchanged at every corner, and the
overhead moves by 0.1 uW or less. The rc corners give the same figures as their transistor
twins to the digits shown.

The output_supply testbench was run at ss_cold and ff_hot before and after. Every figure stays
within 0.03 uA or 1 mV of its value before, except the heater current while vdd is below 0.7 V
after a 50 ns fall, which drops from 0.09 to 0.01 uA at ss_cold and from 0.16 to 0.08 uA at
ff_hot. The testmode bench of signoff/tauheat.toml (`signoff sim signoff/tauheat.toml testmode
--corner tt,ss_cold`) gives a count error of 0.795 before and 0.713 after at tt, and 0.717 before
and 0.715 after at ss_cold.

These results come from the schematic only. Neither an extracted netlist nor mismatch samples
were run, and the margin between the XMpass plateau and the XMb1 trip point (0.34 V at fs_cold
from the operating points above) has not been checked under mismatch.

## Keeper length

The first keeper was 0.42/1. In `.ci/run` on a clean clone of be4accd, which carried it,
the vdd-first row read 11.6 uA at ff_hot against 10 uA. With vdd up and rst_n low, vhv and heat
fall to 0 and ramp back, and while heat passes through the XMb1 trip point sensed_n is low, so the
keeper drives current from vdd through XMpass into the heater pin, up to 16 uA at the peak. The
keeper is now 0.42/4, which cuts the peak to about 6 uA. The keeper sets no timing edge, because
heat_on flips where XMpass alone has taken sensed.

`signoff sim` on commit 50fe1c7 for the longer keeper, and for the first keeper the supply runs of
`.ci/run` on a clean clone of be4accd and the output runs of the table above, schematic:

| run | figure | keeper 1 um | keeper 4 um |
| --- | --- | --- | --- |
| supply, ss_cold | vdd_first_ua | 3.38 | 2.29 |
| supply, ff_hot | vdd_first_ua | 11.64 | 2.88 |
| output, 11 corners | sensed over vdd (V) | 0.02 to 0.04 | 0.01 to 0.03 |
| output, 11 corners | buffer under vss (V) | 0.08 to 0.13 | 0.13 to 0.17 |
| output, fs_cold | sense_min_gap_ns | 0.6 | 0.8 |

Every other figure of the output testbench (delays, overhead, min_pulse_ns, min_gap_ns,
sense_min_pulse_ns, and sense_min_gap_ns at the other corners) is the same as in the table above
at every corner. The slower keeper leaves
sensed_n to fall a little further below vss, still inside the 0.2 V target.
