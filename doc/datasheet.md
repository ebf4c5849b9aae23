# tauheat datasheet

tauheat is a PWM heater driver for one microring heater, as an analog macro on SKY130. A 9-bit
code sets the heater duty from 0 to 100% of a 2 MHz clock in steps of T/512 (0.977 ns). A g5v0d10v5
switch pulls the heater, 750 ohm to a 5 V rail, to ground while the pulse is on, and the macro
itself draws about 266 µW at code 256 beside the 33 mW that the heater takes at 5 V.

Each rising clock edge releases a current ramp on a binary-weighted MIM array whose bottom plates
the code switches in. A comparator marks the instant that the ramp crosses a threshold, and that
threshold is integrated over the previous clock period by a copy of the ramp current on a
reference capacitor, so resistor and capacitor spreads cancel out of the delay. For codes 0 to 255
the pulse runs from a fixed onset just after the release to the crossing. For codes 256 to 511
the low eight bits are inverted and the pulse runs from the crossing to the next period's onset.
The onset is timed by a small replica ramp, so the pulse at code 0 follows the main ramp's own
start delay. A 5-bit trim sets the ramp current within ±20% and takes out what is left of mirror
mismatch and fixed delays. The code register, the blanking after reset and a 200 MHz production
test counter are synthesised logic.

![Heater node over one period at codes 0, 256 and 511](plots/heater_waveform.png)

## Pins

| pin | direction | level | function |
| --- | --- | --- | --- |
| vdd, vss | supply | 1.8 V ± 10% | core supply and ground |
| vhv | supply | 5.0 V ± 10% | level shifter, switch driver and heater rail |
| pgnd | supply | 0 V | switch source, kept apart from vss |
| clk | input | 1.8 V | period clock, 2 MHz, the rising edge starts a period |
| rst_n | input | 1.8 V | asynchronous reset, heater off while low |
| code[8:0] | input | 1.8 V | duty code, taken at the rising clock edge |
| trim[4:0] | input | 1.8 V | ramp current trim, static |
| test_en | input | 1.8 V | arms the test counter on its rising edge |
| tclk | input | 1.8 V | tester clock, 200 MHz, only needed in test |
| test_sdo, test_valid | output | 1.8 V | serial count, MSB first, and its frame |
| heat | output | 0 to 5.5 V | heater node (switch drain) |

## Operating conditions

| parameter | min | typ | max | unit |
| --- | --- | --- | --- | --- |
| vdd | 1.62 | 1.8 | 1.98 | V |
| vhv | 4.5 | 5.0 | 5.5 | V |
| junction temperature | −20 | 27 | 85 | °C |
| clk frequency | | 2 | | MHz |
| tclk frequency (test) | | 200 | | MHz |
| heater resistance | | 750 | | ohm |
| heater line capacitance | | 0.75 | | pF |

The benches drive clk and code through 50 ohm with 1 ns edges and load the heater node with
750 ohm and 0.75 pF to vhv. The corners are tt (1.8 V, 5.0 V, 27 °C), ss_cold (1.62 V, 5.5 V,
−20 °C, high resistors and capacitors), ss_hot (1.62 V, 4.5 V, 85 °C, high) and ff_hot (1.98 V,
5.5 V, 85 °C, low).

## Electrical characteristics

Every figure below comes from run C14 (`.ci/run` on a clean clone of commit fb5dad4, which ran
`signoff run signoff/tauheat.toml`), after the trim that each bench found at its own corner and
sample. Min, typ and max are taken over the four corners where a row runs at all four, and typ
is the tt figure. The source says what was simulated: "extracted array" is every block from its
schematic with the drawn cap_array from its extracted layout, "schematic" has no drawn block in
it, "model" is the real-number model, and "routed" is the logic's routed layout timed with its
parasitics.

| parameter | conditions | min | typ | max | unit | source |
| --- | --- | --- | --- | --- | --- | --- |
| duty error, codes 64, 192, 320, 448 | against code/512, four corners | 0.91 | 1.03 | 1.20 | % of T | extracted array (pwm) |
| duty error over a whole sequence | reset, blank, code steps, a missing edge with the second half of the doubled period and the period after it left out of the error, tt, logic delay 0.47 and 1.87 ns | | 1.04 | | % of T | extracted array (whole, whole_min) |
| duty at code 0 | four corners | 0.67 | 0.89 | 1.17 | % | extracted array (pwm) |
| duty at code 511 | four corners | 99.00 | 99.26 | 99.45 | % | extracted array (pwm) |
| step from code 255 to 256 | four corners | 0.04 | 0.12 | 0.65 | % of T | extracted array (pwm) |
| steps among codes 0 to 4 and 507 to 511 | four corners | 1.00 | | 1.13 | LSB | extracted array (pwm) |
| first live pulse against a later one | code 255, four corners | | 0.01 | 0.09 | LSB | extracted array (pwm) |
| duty sigma at code 128 | 20 mismatch samples, tt | | 0.095 | | % of T | extracted array (mismatch) |
| heater node when on | ss_hot, vdd 1.62 and 1.98 V, vhv 4.5 and 5.5 V | 0.033 | | 0.037 | V | extracted array (heater) |
| overhead power | code 256, tt, heater excluded | | 266 | | µW | extracted array (power) |
| heater turn-off after rst_n falls | code 448, tt | | 1.83 | | ns | extracted array (whole) |
| test count against the pulse width | codes 0, 128, 384, 511, two tclk phases | 0.70 | 0.71 | 0.90 | tclk cycles | extracted array (testmode) |
| heater current, vdd below 0.7 V | ss_cold and ff_hot, vhv 5.5 V | 3.97 | | 4.10 | µA | extracted array (supply) |
| heater current after vdd falls in 50 ns | ss_cold and ff_hot | 0.01 | | 0.07 | µA | extracted array (supply) |
| heater current while vhv ramps, vdd up, rst_n low | ss_cold and ff_hot | 2.30 | | 3.01 | µA | extracted array (supply) |
| vdd at which the heater turns off after a loss | ss_cold and ff_hot | 1.06 | | 1.24 | V | extracted array (supply) |
| first four live periods after a 40 ms loss of vdd | code 255, ss_cold and ff_hot | 0.024 | | 0.026 | LSB | extracted array (supply) |
| bias start-up after vdd | vdd rising in 0.5 µs, from vdd at 90%, four corners | 0.20 | 0.26 | 0.42 | µs | schematic (startup) |
| current ratio sigma, I_ramp/(8 I_ref) | 20 mismatch samples, tt | | 0.60 | | % | schematic (matching) |
| comparator offset sigma after storage | threshold 0.22 and 0.4 V, 20 samples, tt | | 1.79, 1.80 | | mV | schematic (matching) |
| model against the transistors | codes 64, 192, 320, 448, four corners | 0.18 | 0.20 | 0.21 | % of T | model and extracted array (model) |
| model DNL | every code but 255 to 256, four corners | 0.35 | 0.47 | 0.59 | LSB | model (model) |
| logic setup slack | ss_n40C_1v60, 5% derate | | 0.136 | | ns | routed (flow) |
| logic hold slack | ff_n40C_1v95, 5% derate | | 0.189 | | ns | routed (flow) |
| logic routing and DRC violations | | | 0 | | | routed (flow) |

The duty at code 0 misses the stretch goal of 0.5% at every corner. The pulse at code 0 runs from
the replica's onset to the crossing of the main ramp at code 0, through the output chain, and is
about 4.4 ns wide at tt (the plot at the top).

![Duty against code at each corner, from the model](plots/model_duty.png)

![DNL against code at each corner, from the model](plots/model_dnl.png)

The model runs every one of the 512 codes at the trim that the whole circuit found at that
corner, and the model bench holds it to the transistors at four codes. The step from 255 to 256
joins the two half ranges and is held by its own row on the transistors instead of the DNL.

## Layout

The drawn core is cap_array: 255 MIM units in binary groups with a ring of dummies, a
bottom-plate switch slice for each column and the ramp node, drawn by scripts/draw_cap_array.py.
It signs off alone in signoff/cap_array.toml with DRC, LVS and its extraction, and every bench
simulates it from that extraction. The other blocks are still schematics, and the logic has a
routed layout of its own from the flow (218 cells on an 80 µm square die).

![Layout of cap_array](plots/cap_array_layout.png)

## Timing

The code is taken at the rising edge of clk and drives the ramp that this edge releases, so the
pulse of code c falls in the period that the edge starts (codes below 256) or ends at the onset
of the next period (codes from 256 up). At tt the ramp is released about 6 ns after the edge, the
onset follows about 11 ns later, and the heater node falls about 1.6 ns after the onset (pwm
bench, run C14, schematic with the extracted array). Both move with the corner, and the width
between the onset and the crossing is what the code and the trim set.

| parameter | min | max | unit | note |
| --- | --- | --- | --- | --- |
| code setup before the rising clk edge | 20 | | ns | flow constraint |
| code hold after the rising clk edge | 2 | | ns | flow constraint |
| clk to cap_en, invert, blank and phase (routed logic) | 0.478 | 1.864 | ns | flow bench in C14, routed, fast and slow corners, 5% derate |
| clk to the rise of the settle pulse | 2.5 | 3.4 | ns | model bench in C14, schematic, four corners |
| tclk to test_sdo and test_valid | | 3.0 | ns | flow constraint (2.0 ns before the next tclk edge) |

The logic's outputs to the core must arrive before the settle pulse, which discharges the
reference capacitor that phase has just taken off the comparator. The flow holds them to 2.0 ns
after clk at its slow corner against a settle pulse that rises 2.5 ns after clk at ff_hot, the
earliest of the four corners. The transistor benches run the co-simulated logic with the routed
maximum delay rounded up to 1.87 ns, and the whole sequence also runs at the minimum rounded
down to 0.47 ns.

A missing clock edge makes one period twice as long, and the next period sees a threshold
integrated over two periods, which puts its crossing late. Near code 255 the crossing does not come
within that period, so the heater stays on until the next settle pulse, and the period after it has
no pulse. The duty is right again from the third period after the missing edge. A stopped clock
leaves no reference capacitor charged, because each is discharged at the start of its own
integration.

## Reset

rst_n is asynchronous. While it is low the heater is off, the code register is cleared and both
reference capacitors are held discharged. Pulling rst_n low during a pulse turns the heater off
within 10 ns (1.83 ns at tt in C14). After rst_n rises, two clock edges release the reset synchroniser and the next three
periods are blank, because the first threshold is valid only after one whole integration and the
comparators must then store their offsets at it. The sixth edge after the release starts the
first live period, and its pulse matches later ones at the same code within 1 LSB.

## Trim

trim[4:0] sets the ramp current to about (0.8 + 0.4 · trim/31) times its nominal value. One code
moves the current by 0.86 to 1.60% at the crossing corners (source block bench, doc/crossings.rst,
schematic). The right code puts the onset-to-crossing width at
code 255 at T/2, which makes the step from 255 to 256 smallest. Every figure of this datasheet is
taken after that trim. Each bench searches its own code at its corner and mismatch sample,
starting from mid trim and stepping until two neighbouring codes put the width on either side of
T/2.

![Trim code found at each corner and mismatch sample](plots/trim_codes.png)

In production the trim is found with the test counter. With code 255 applied, the tester arms
the counter, reads the count of the pulse in tclk cycles, and steps the trim until two
neighbouring codes put the count on either side of 50 (T/2 at 200 MHz). One count is 5 ns, about
a trim step and a half of the width at code 255. The tester therefore moves tclk against clk by a
fraction of a cycle between armings and takes the mean count, which resolves a fraction of a
trim step. This procedure has not been simulated as one run. The benches run the same search on
the transistors' own crossing times, and the testmode bench shows that a count is within
0.90 cycles of the width at every corner.

The step from 255 to 256 stays within 1% of T with the trim found at the operating temperature and
supply. A trim found once, for example at 27 °C in production, and held over the temperature and
supply ranges can put that step above 1%.

## Test mode

The counter measures one heater pulse, the time that the heater node is low, in cycles of tclk.

1. test_en rises. After its two-flop synchroniser, two to three tclk cycles later, the counter is
   armed.
2. The next heater turn-on starts the count, and the turn-off after it stops the count. Edges
   are caught by toggle flip-flops, so a pulse or gap shorter than one cycle is not lost.
3. The 8-bit count is shifted out on test_sdo, MSB first, one bit each tclk cycle, while
   test_valid is high for eight cycles. Both change shortly after a rising tclk edge and are
   sampled at the next one.
4. The counter waits until test_en falls before it can be armed again.

The count saturates at 255 (1.275 µs). A heater that stays on or off for 255 cycles after arming
reads 255 or 0, so the frame always comes. A pulse that is already on when the counter is armed
is not measured, and the next one is. tclk may stop outside the frame. rst_n returns the counter to
its idle state.

## Supplies

vdd and vhv may come up and go down in either order. While vdd is absent, a monitor of vdd in the
level shifter, powered from vhv, holds the switch off, and the heater current stays below 10 µA.
rst_n must be low while vdd is below its range and for 1 µs after it is back in range, so that
the bias and ramp currents have settled before the first period. The heater then stays off through
the release and the three blank periods.

When vdd is lost with the heater on, the heater turns off before vdd has fallen through 0.7 V. The
comparators store their offsets on capacitors that leak away while vdd is absent. With rst_n held
as above, the first four live periods after vdd returns match later ones at the same code within
1 LSB, also after a loss long enough for the stored offsets to be gone.
