# tauheat

tauheat is a synchronous PWM heater driver for one microring heater, as an analog macro on
SKY130. A 9-bit code sets the duty from 0 to 100% of a 2 MHz clock in steps of T/512 (0.98 ns).
Every clock edge releases a current ramp on a binary-weighted MIM array. A comparator marks the
instant that the ramp crosses a threshold, which a reference ramp integrates over the previous
clock period, so resistor and capacitor spreads cancel. A level shifter and a g5v0d10v5 switch
pull a 750 ohm heater to ground from a 5 V rail. The code register, the blanking after reset
and a 200 MHz test-mode counter are SystemVerilog.

```
                 code[8:0]  clk  rst_n
                     │       │     │
                ┌────▼───────▼─────▼────┐ cap_en[7:0]  ┌──────────────────┐
                │ tauheat_ctrl (SV)     ├─────────────►│ cap_array        │
                └──┬──────────┬─────────┘              │ ramp node        │
             phase │   invert, blank         ramp_rst  │                  │
 trim[4:0]         │          ▼          ┌────────────►│                  │
     │             │   ┌──────────────┐  │             └────────┬─────────┘
 ┌───▼─────────┐   │   │ pulse_former ├──┘                      │ ramp
 │ ramp_source ├─I_ramp──────────────────────────────────────────┤
 │ bias, trim  ├─I_ref─┐   ▲ done                               │
 └─────────────┘   ┌───▼───┴──────┐  vth  ┌────────────┐        │
                   │ period_ref   ├──────►│ comparator │◄───────┘
                   │ two C_ref    │       └─────┬──────┘
                   └──────────────┘             │ done
                                                ▼
           pulse_former ─ pwm ─► level_shifter ─► heater_switch ─ heat ─ 750 ohm, 0.75 pF ─ vhv
                                                      │ heat_on
                       tclk, test_en ─► tauheat_count (SV) ─► test_sdo, test_valid
```

## Results

All figures are from the schematic (no layout is extracted yet), after each bench's own trim
search, in one run of `signoff run signoff/tauheat.toml` on commit 6e09fae (run S1 below).

| row | limit | tt | ss_cold | ss_hot | ff_hot | state |
| --- | --- | --- | --- | --- | --- | --- |
| whole-circuit duty error (whole bench) | ≤ 2% | 0.98% | | | | met |
| duty error at codes 64 to 448 (pwm) | ≤ 2% | 1.01% | 86.6% | 1.05% | 1.17% | missed at ss_cold |
| duty at code 0 (pwm) | ≤ 2% | 1.13% | 1.29% | 1.23% | 1.46% | met |
| duty at code 0, stretch (pwm) | ≤ 0.5% | 1.13% | 1.29% | 1.23% | 1.46% | missed |
| duty at code 511 (pwm) | ≥ 98% | 99.03% | 98.81% | 98.88% | 98.71% | met |
| step from 255 to 256 (pwm) | ≤ 1% | 0.008% | 0.21% | 0.36% | 0.54% | met on the schematic |
| end-code steps, least (pwm) | ≥ 0.5 LSB | 0.92 | -3.10 | 0.79 | 0.91 | missed at ss_cold |
| end-code steps, most (pwm) | ≤ 1.5 LSB | 1.05 | 497.7 | 1.14 | 1.01 | missed at ss_cold |
| heater node when on (heater, 85 C, four supply pairs) | ≤ 0.25 V | | | 0.037 V | | met |
| overhead at code 256 (power) | ≤ 350 µW | 235 µW | | | | met |
| test-mode count error (testmode) | ≤ 2 | 0.77 | 0.83 | 0.72 | 0.79 | met |
| duty sigma at code 128 (mismatch, 20 samples) | ≤ 1% | no figure | | | | open, one sample without a crossing |

Run S1 took 1414 s for its benches on 8 cores. The whole bench took 447 s at tt in that run,
against a budget of 90 s. The model, the logic bench and flow, the drawn core and the planted
faults are not built yet. CI wall time: 1137 s for `.ci/run` on a clean clone with an empty HOME (8 cores), which ended SIGNOFF OPEN.

Rows that are not met yet, and parts that are not built yet, are listed in signoff/pending,
which CI prints.

## Running it

The main job builds the logic for ngspice's d_cosim and runs the whole bench at tt, printing
its figures:

    make main

The project's own tests (measurement code, code sources and sizing tables):

    make test

`make signoff` runs every bench at every corner its rows name, `make tables` rebuilds the
sizing tables in tables/ and `.ci/run` does what CI does.

## Tools

The project needs ngspice (45, with d_cosim), Icarus Verilog, Python 3 with numpy and pytest,
the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off command that judges the figures
against the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
| --- | --- |
| spice/ | one subcircuit per block and tauheat_core.spice, which connects them |
| rtl/ | tauheat_ctrl.sv and tauheat_count.sv |
| benches/ | the ngspice decks that signoff runs, their shared harness and block testbenches |
| scripts/ | gm/ID and delay table generators, code source generator |
| tables/ | generated sizing tables |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and notes on design failures |
| tests/ | tests of the measurement code |
