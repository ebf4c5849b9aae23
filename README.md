# tauheat

tauheat is a synchronous PWM heater driver for one microring heater, as an analog macro on
SKY130. A 9-bit code sets the duty from 0 to 100% of a 2 MHz clock in steps of T/512 (0.98 ns).
Every clock edge releases a current ramp on a binary-weighted MIM array. A comparator marks the
instant that the ramp crosses a threshold, which a reference ramp integrates over the previous
clock period, so resistor and capacitor spreads cancel. A small replica ramp, charged by a copy of
the reference current, times the start of each pulse, so the pulse at code 0 follows the main
ramp's own delay. A level shifter and a g5v0d10v5 switch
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

The figures below come from run C3: `.ci/run` on a clean clone of commit 9bcff34 with an empty
HOME, which ran `signoff run` on signoff/cap_array.toml and signoff/tauheat.toml on 8 cores.
The drawn core, cap_array, is simulated from its extraction in every bench, and every other block
from its schematic. Each bench searches its own trim code first. Every run used reltol=1e-4
with the KLU solver and xtrtol=3 (doc/notes/simulation-accuracy.md).

| row | limit | tt | ss_cold | ss_hot | ff_hot | state |
| --- | --- | --- | --- | --- | --- | --- |
| whole-circuit duty error (whole bench) | ≤ 2% | 1.07% | | | | met |
| duty error at codes 64 to 448 (pwm) | ≤ 2% | 1.05% | 0.83% | 0.93% | 1.22% | met |
| duty at code 0 (pwm) | ≤ 2% | 0.90% | 0.68% | 0.69% | 1.18% | met |
| duty at code 0, stretch (pwm) | ≤ 0.5% | 0.90% | 0.68% | 0.69% | 1.18% | missed |
| duty at code 511 (pwm) | ≥ 98% | 99.24% | 99.45% | 99.42% | 98.99% | met |
| step from 255 to 256 (pwm, extracted array) | ≤ 1% | 0.23% | 0.54% | 0.40% | 0.09% | met |
| end-code steps, least (pwm) | ≥ 0.5 LSB | 1.00 | 1.01 | 1.05 | 1.00 | met |
| end-code steps, most (pwm) | ≤ 1.5 LSB | 1.13 | 1.12 | 1.13 | 1.10 | met |
| heater node when on (heater, 85 C, four supply pairs) | ≤ 0.25 V | | | 0.037 V | | met |
| overhead at code 256 (power) | ≤ 350 µW | 261 µW | | | | met |
| duty sigma at code 128 (mismatch, 20 samples) | ≤ 1% | 0.105% | | | | met |
| test-mode count error (testmode) | ≤ 2 | 0.74 | 0.72 | 0.43 | 0.74 | met |
| heater current while vdd < 0.7 V (supply, project row) | ≤ 10 µA | | 4.04 µA | | 3.92 µA | met |
| current ratio sigma (matching, 20 samples, project row) | ≤ 2% | 0.62% | | | | met |
| comparator offset sigma at 0.22 V (matching, project row) | ≤ 2.2 mV | 1.21 mV | | | | met |

The drawn array signs off alone in signoff/cap_array.toml (SIGNOFF PASS in run C3): DRC, LVS,
its extraction, the carry step from 127 to 128 and the worst measured one-code step, and a
planted layout fault that LVS and the step row both catch. Its layout is in
doc/cap_array_layout.png.

The model, the logic bench and flow, the routed logic delays, two of the planted faults and
the findings of doc/crossings.rst are not done yet. The planted circuit fault
(comparator inputs swapped) is not caught by its row and stays as a listed miss. Everything that
is not met or not built is in signoff/pending, which CI prints.

Wall time of each run in C3, with up to eight runs sharing the 8 cores and two more
simulations outside CI running on the same machine:

| bench | runs | wall time of one run |
| --- | --- | --- |
| whole | tt | 385 s |
| pwm | four corners | 312 to 329 s |
| testmode | four corners | 293 to 329 s |
| supply | ss_cold, ff_hot | 241 to 251 s |
| mismatch | 20 samples at tt | 96 to 122 s |
| power | tt | 112 s |
| heater | four supply pairs at ss_hot | 43 to 57 s |
| matching | 20 samples at tt | 2 to 3 s |

Alone on one core, the whole bench took 233 s at tt, set-up included (`signoff sim
signoff/tauheat.toml whole --corner tt -j 1` on commit 767b3a1), within its budget of 240 s.
testmode and supply were not timed alone. CI wall time: 931 s for `.ci/run` in C3, which ended SIGNOFF PASS for cap_array and SIGNOFF OPEN
for tauheat. An earlier clean-clone run of commit e004aa3 gave the same figures, row for row.

## Running it

The main job builds the logic for ngspice's d_cosim and runs the whole bench at tt, printing
its figures:

    make main

The project's own tests (measurement code, code sources and sizing tables):

    make test

`make layout` draws the core into build/gds, `make signoff` runs every bench at every corner
its rows name, `make crossings` runs the block benches at the crossing corners, `make tables`
rebuilds the sizing tables in tables/ and `.ci/run` does what CI does.

## Tools

The project needs ngspice (45, with d_cosim), Icarus Verilog, Python 3 with numpy, pytest and gdstk,
the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off command that judges the figures
against the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
| --- | --- |
| spice/ | one subcircuit per block and tauheat_core.spice, which connects them |
| rtl/ | tauheat_ctrl.sv and tauheat_count.sv |
| benches/ | the ngspice decks that signoff runs, their shared harness and block testbenches |
| scripts/ | gm/ID and delay table generators, code source generator, cap_array drawing script |
| tables/ | generated sizing tables |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, block runs at the crossings, layout picture and notes on design failures |
| tests/ | tests of the measurement code |
