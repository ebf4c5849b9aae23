# vdd monitor for a fast loss of vdd

## Design

The level shifter's cross-coupled pair keeps its last state when vdd goes, because both input
gates then sit at 0 V. A monitor in the vhv domain therefore holds the output, and with it the
heater switch, off while vdd is low or missing. It has four parts:

| part | devices | what it does |
| --- | --- | --- |
| bias and rail | XMc1 to XMc8, XMrn, XMrp1, XMrp2, XMf, XMr1, XMr2 | the long PMOS chain feeds a replica stack, and a follower at a quarter of its current holds the monitor rail at two PMOS diode drops above vss |
| detector | XMdp, XMdn | an inverter on the rail with vdd itself as its input |
| squaring | XMpp, XMpn, XMqp, XMqn | two inverters on the rail |
| latch and gate | XMhn1, XMhn2, XMhp1, XMhp2, XMvp, XMvn and the output NOR | shifts the verdict from the rail to vhv and forces the output low |

The rail is 1.93 V at fs_hot and 2.66 V at sf_cold (run c1 below, schematic). Because it is two
PMOS drops, it tracks the detector PMOS threshold. With vdd in its range, XMdp sees only rail
minus vdd on its gate, which stays near or below its threshold, and the 2 um NMOS holds the
detector output low. When vdd falls, the NMOS weakens and the 8 um PMOS turns on at the same
time, so the detector output rises within a few ns of vdd passing the trip point. vdd needs no
level shift of its own, and nothing in the monitor waits for a weak bias to charge a node.

With vdd absent the detector NMOS is off, so the detector draws no current. With vdd high the
PMOS is nearly off. It carries 0.001 uA at tt but 0.66 uA at sf_cold, where a fast PMOS at
-20 C sees 1.04 V between the rail and vdd at 1.62 V. The follower then carries 0.81 uA and the
chain 0.42 uA (device currents from a copy of the sf_cold deck of run c1, schematic). The crowbar
current while vdd crosses the trip point comes from the follower and from the 100 fF on the
rail, and the rail dips by 0.19 V during a 50 ns fall at fs_hot.

At power-up, the latch wakes in the vdd-low state because 18 fF lifts dropped_hv with vhv. The
rail and its reference are decoupled to vhv for the same reason, so a fast vhv ramp lifts them
before the chain has charged its own gates. The output gate takes vdd_low from present_hv,
which falls in about 1 ns, so turning the heater off is fast and releasing it is slow.

## Failure of the chain monitor

The previous monitor pulled a node up through eight W=0.42 L=20 PMOS in series, about 0.5 uA,
against an NMOS detector with vdd on its gate. The detector let go only below about 0.9 V, and
then the node had to charge its inverter, an 18 fF capacitor and the chain's own gate
capacitance from that small current before the inverter at about 1.2 V flipped. At tt the heater
turned off 70 to 90 ns after vdd passed 0.9 V, so it stayed on well below 0.7 V whenever vdd fell
in much less than 1 us.

With the output_supply testbench of this note (run base, the previous level_shifter.spice with
the new testbench, `signoff sim benches/crossings/crossings.toml output_supply`, schematic):

| corner | vdd at heater off, 1 us / 200 ns / 50 ns | largest heater current below 0.7 V, 1 us / 200 ns / 50 ns |
| --- | --- | --- |
| tt | 0.74 / 0.28 / 0 V | 0.009 uA / 6.66 mA / 6.66 mA |
| ss_cold | 0.87 / 0.48 / 0 V | 0.005 uA / 7.33 mA / 7.33 mA |
| ff_hot | 0.65 / 0.25 / 0 V | 7.32 mA / 7.32 mA / 7.32 mA |
| fs_hot | 0.70 / 0 / 0 V | 1.31 uA / 5.98 mA / 5.98 mA |

A vdd of 0 V means that the heater current had not fallen through 10 uA before vdd reached 0 V.
The supply bench met its row with this monitor at ss_cold and ff_hot in run C3. That bench
drives pwm from the pulse former and the logic at code 511, while this testbench holds pwm high
from a buffer on the falling vdd.

## Attempts

| attempt | change | run | result |
| --- | --- | --- | --- |
| 0 | chain monitor (commit ba93619) | base, 4 corners | 200 ns and 50 ns falls missed at every corner, 1 us missed at ff_hot |
| 1 | replica-biased rail, detector with vdd as input, rail-to-vhv latch (commit 36165b3) | c1, 11 corners | every case within 10 uA at every corner |

Both runs use the testbench of commit 08da84b. Attempt 1 is the design.

## Testbench

benches/blocks/output_supply_tb.sp drives each case into its own copy of the output stage with
the pwm buffer and the counter inverter on the stage's own vdd, so neither can drive the stage
while vdd is missing. vhv ramps from 100 to 300 ns. Each figure below is the largest heater
current while vdd is below 0.7 V.

| case | figure | how it is read |
| --- | --- | --- |
| vdd absent, vhv up, pwm held high from a supply of its own | absent_ua | switch current at pgnd, averaged over 20 ns |
| vhv first, then vdd late (from 1 to 2 us) | late_ua, heater_on_vdd | as above, and vdd at half the on current |
| vdd first, then vhv, pwm low | first_ua | as above, over the whole run |
| vdd lost with the heater on, in 1 us, 200 ns and 50 ns | lost_ua_1us, lost_ua_200ns, lost_ua_50ns, off_vdd_* | heater current point by point, and vdd at its last fall through 10 uA |
| operation at 2 MHz | shift_rise_ns, shift_fall_ns, shift_static_ua, shift_uw, bounce_on_ma | level shifter delays in the first period, its vhv current, and the least heater current while pwm is high, with 0.2 V of bounce on the stage's vss at every pwm edge from 2 us on |

The power-up cases are read at pgnd because the line charges through the heater as vhv ramps,
and the 20 ns average keeps out the few-ns spike that the switch drain couples when the driver
wakes. The loss cases are read point by point, which is the harder reading, because vhv is
steady then.

## Results

`signoff sim benches/crossings/crossings.toml output_supply` at the 11 crossing corners on
commit 08da84b (run c1, schematic). The same command on commit 7fc911a, whose changes since are
comments, gave the same figures (run c2). The heater's on current before the loss is 5.96 to
7.30 mA.

| corner | absent (uA) | late (uA) | first (uA) | lost 1 us (uA) | lost 200 ns (uA) | lost 50 ns (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 3.54 | 3.54 | 3.23 | 0.006 | 0.028 | 0.104 |
| ss_cold | 3.53 | 3.53 | 3.25 | 0.005 | 0.023 | 0.095 |
| ss_hot | 3.27 | 3.27 | 3.02 | 0.011 | 0.029 | 0.101 |
| ff_hot | 3.87 | 3.86 | 3.52 | 0.054 | 0.078 | 0.164 |
| ff_hot_low | 3.60 | 3.60 | 3.25 | 0.037 | 0.057 | 0.129 |
| sf_cold | 3.77 | 3.78 | 3.75 | 0.005 | 0.025 | 0.092 |
| fs_cold | 3.50 | 3.49 | 3.26 | 0.005 | 0.027 | 0.095 |
| sf_hot | 3.81 | 3.82 | 3.69 | 0.083 | 0.111 | 0.220 |
| fs_hot | 3.23 | 3.19 | 2.96 | 0.008 | 0.031 | 0.474 |
| ss_cold_rc_low | 3.58 | 3.58 | 3.25 | 0.005 | 0.024 | 0.095 |
| ff_hot_rc_high | 3.85 | 3.85 | 3.52 | 0.054 | 0.079 | 0.162 |

The power-up figures of 3 to 4 uA are set by the heater switch. While vhv passes 0.5 to 1.5 V
about 1 uA is coupled into the switch, and then its gate snaps to ground as the driver wakes,
with a spike of about 57 uA for 1 ns at tt. The old monitor gave 2.95 to 3.60 uA at the four
corners of run base, against 2.96 to 3.87 uA here.

| corner | heater off at vdd, 1 us / 200 ns / 50 ns (V) | heater on at vdd (V) | rail (V) | least current with bounce (mA) |
| --- | --- | --- | --- | --- |
| tt | 1.10 / 1.06 / 0.97 | 1.24 | 2.35 | 6.63 |
| ss_cold | 1.22 / 1.19 / 1.11 | 1.35 | 2.57 | 7.30 |
| ss_hot | 1.01 / 1.00 / 0.86 | 1.15 | 2.14 | 5.96 |
| ff_hot | 1.04 / 0.98 / 0.91 | 1.21 | 2.21 | 7.29 |
| ff_hot_low | 0.97 / 0.94 / 0.85 | 1.11 | 2.05 | 5.96 |
| sf_cold | 1.19 / 1.12 / 1.00 | 1.34 | 2.66 | 7.30 |
| fs_cold | 1.21 / 1.17 / 1.07 | 1.33 | 2.38 | 7.30 |
| sf_hot | 0.96 / 0.89 / 0.84 | 1.12 | 2.27 | 5.96 |
| fs_hot | 1.02 / 0.98 / 0.77 | 1.15 | 1.93 | 5.96 |
| ss_cold_rc_low | 1.21 / 1.16 / 1.09 | 1.35 | 2.57 | 7.30 |
| ff_hot_rc_high | 1.04 / 0.98 / 0.94 | 1.21 | 2.21 | 7.29 |

The least current with bounce equals the on current at every corner, so the monitor never
tripped in operation. The level shifter flips at sf_cold and ss_cold with vdd 1.62 V and
vhv 5.5 V.

| corner | rise delay (ns) | fall delay (ns) | difference (ns) | static vhv current (uA) | vhv power over a period (uW) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.54 | 0.35 | 0.19 | 0.44 | 4.2 |
| ss_cold | 0.58 | 0.46 | 0.11 | 0.74 | 6.6 |
| ss_hot | 0.76 | 0.48 | 0.28 | 0.26 | 2.7 |
| ff_hot | 0.49 | 0.31 | 0.18 | 0.64 | 6.0 |
| ff_hot_low | 0.60 | 0.37 | 0.23 | 0.37 | 3.3 |
| sf_cold | 0.49 | 0.38 | 0.10 | 1.23 | 9.2 |
| fs_cold | 0.55 | 0.44 | 0.11 | 0.73 | 6.8 |
| sf_hot | 0.61 | 0.34 | 0.27 | 0.30 | 2.8 |
| fs_hot | 0.65 | 0.37 | 0.28 | 0.32 | 3.1 |
| ss_cold_rc_low | 0.58 | 0.46 | 0.11 | 0.74 | 6.6 |
| ff_hot_rc_high | 0.49 | 0.31 | 0.18 | 0.64 | 6.0 |

The delays run from pwm at vdd/2 to the level shifter output at vhv/2. The old monitor drew
0.36 to 0.67 uA of static current at the same four corners of run base.

## Margins

The trip point moves with temperature, from 1.35 V for a rising vdd at the cold corners to about
1.0 V for a falling vdd at the hot ones, because every threshold in the detector falls as it
warms. Two margins follow from it.

The first is against a false trip. At the lowest vdd of 1.62 V the static margin is 0.27 V at
ss_cold. With the bounce of the testbench raised to 0.35 and 0.45 V at ss_cold and sf_cold
(`--at bounce=0.35,0.45`, commit 08da84b, run bounce, schematic), the heater still never dropped
below its on current, because 4.5 ns is too short for the detector to move much at that
overdrive.

The second is the delay after the trip. In a 50 ns fall at fs_hot (a copy of that corner's deck
with the monitor's nodes saved, schematic), the detector output passed 1 V at vdd of 1.02 V. The
level shifter output fell 1.1 ns later, the switch gate passed 1 V after another 0.7 ns and the
heater current was down to half 0.6 ns after that. The heater and its line (750 ohm with about
1 pF at the heat node) then took 4 ns more to decay to 10 uA, at vdd of 0.77 V. During those
last 4 ns the switch is already off, and the current is the line's own charge.

## Mismatch

Eight mismatch samples at ss_cold and eight at fs_hot (copies of the decks of run c1 with the
kit's mismatch switched on and seeds 1 to 8, outside CI, schematic) moved the figures little:

| figure | ss_cold | fs_hot |
| --- | --- | --- |
| heater on at vdd | 1.344 to 1.361 V | 1.139 to 1.156 V |
| heater off at vdd, 1 us fall | 1.204 to 1.231 V | 1.002 to 1.031 V |
| heater off at vdd, 50 ns fall | 1.100 to 1.128 V | 0.760 to 0.792 V |
| largest heater current below 0.7 V, 50 ns fall | 0.095 uA | 0.26 to 0.75 uA |
| rail | 2.567 to 2.586 V | 1.924 to 1.955 V |
| static vhv current | 0.66 to 0.82 uA | 0.31 to 0.33 uA |

No sample tripped with 0.2 V of bounce.

## Faster falls

The design holds vdd falls of 50 ns and slower at all 11 corners. A faster fall still turns the
heater off, 4 to 7 ns after vdd passes the trip point, but vdd may then be below 0.7 V for
part of that time. We ran copies of the decks of run c1 with the three falls shortened, and
bounce at 0.3 V (outside CI, schematic):

| corner | fall | heater off at vdd (V) | largest heater current below 0.7 V |
| --- | --- | --- | --- |
| tt | 30 ns | 0.84 | 0.36 uA |
| tt | 20 ns | 0.66 | 19 uA |
| tt | 10 ns | 0.11 | 0.98 mA |
| fs_hot | 40 ns | 0.70 | 5.9 uA |
| fs_hot | 30 ns | 0.58 | 90 uA |
| fs_hot | 20 ns | 0.36 | 1.16 mA |
| ss_cold | 20 ns | 0.84 | 0.63 uA |
| ss_cold | 10 ns | 0.34 | 0.23 mA |
| ss_cold | 1 ns | 0 | 7.33 mA |

The fastest fall held at every corner is therefore about 40 ns, set by fs_hot. For a fall of
1 ns at ss_cold the heater current was down to half 1 ns after vdd reached 0 V and below 10 uA
5 ns after. No bounce of 0.3 V
tripped the monitor in these runs.

## Whole circuit

| bench | corner | figure | old monitor | this design |
| --- | --- | --- | --- | --- |
| supply | ss_cold | heater current while vdd < 0.7 V (row heater_off_without_vdd) | 4.04 uA | 4.13 uA |
| supply | ff_hot | heater current while vdd < 0.7 V | 3.92 uA | 4.01 uA |
| supply | ss_cold | lost periods after power-up (row powerup_pulses) | 0 | 0 |
| supply | ff_hot | lost periods after power-up | 0 | 0 |
| supply | ss_cold | vdd at which the heater turns off | 0.88 V | 1.23 V |
| supply | ff_hot | vdd at which the heater turns off | not run | 1.06 V |
| power | tt | overhead at code 256 | 266 uW | 266.09 uW |
| heater | tt | heater node on, four supply pairs | 0.0269 to 0.0306 V | 0.0269 to 0.0306 V |

This design's figures are from `signoff sim signoff/tauheat.toml supply --corner ss_cold,ff_hot`,
`power --corner tt` and `heater --corner tt` on commit 08da84b (runs supply_c1, power_c1 and
heater_c1, schematic, with the drawn cap_array extracted). The old monitor's supply figures at
both corners and its power figure are from run C3, and its ss_cold turn-off vdd and heater
figures from the same benches on a copy of this tree with the previous level_shifter.spice. In
the supply bench the heater current while vdd is low is set by the vhv power-up, and the loss of
vdd itself gives 0.009 uA at ss_cold and 0.054 uA at ff_hot.

The supply bench lost vdd in 1 us when this monitor went in. We ran copies of its ss_cold and
ff_hot decks from run supply_c1 with the fall set to 50 ns (outside CI, schematic). Read point by
point, the heater current while vdd is below 0.7 V after the loss was 0.092 uA at ss_cold and
0.161 uA at ff_hot, and 0.009 and 0.048 uA while vdd came back. The heater turned off at vdd of
1.24 and 1.06 V. The bench's own 20 ns average read 1085 and 3789 uA there, because a window
that ends below 0.7 V starts while the heater is still on. The supply bench now loses vdd in
50 ns and reads that window point by point, and in run C5 of the README its rows give 0.09 uA at
ss_cold and 0.16 uA at ff_hot after the loss (heater_off_fast_vdd_loss).

The output bench (`signoff sim benches/crossings/crossings.toml output` at the 11 corners on
commit 6d21379, run output_c1, schematic) gives delays from pwm to the heater node of 0.87 to
1.71 ns, R_on of 3.6 to 5.5 ohm and the heater node at 0.026 to 0.035 V when on, the same ranges
as doc/crossings.rst gives for the previous monitor.

## Not run

Mismatch at corners other than ss_cold and fs_hot, a slow vhv ramp (the testbench ramps vhv in
200 ns and the supply bench in 500 ns) and a vhv step while the heater is on were not run. The
rail is decoupled to vhv, so a step on vhv moves the rail with it for some microseconds. A step
down weakens the detector PMOS, which is safe, and a step up strengthens it.
