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

The figures below come from run C12: `.ci/run` on a clean clone of commit e4db05e with an empty
HOME, beside the shared folder so that the lock was compared, which ran `signoff run` on
signoff/cap_array.toml and signoff/tauheat.toml on 8 cores. The drawn core, cap_array, is
simulated from its extraction in every bench, and every other block from its schematic. Each
bench searches its own trim code first. Every run used reltol=1e-4 with the KLU solver and
xtrtol=3, and doc/notes/simulation-accuracy.md shows that reltol=1e-5 moves the pwm figures at
tt, ss_cold and ss_cold_rc_low and the whole bench at tt and ss_cold by 0.007% of the period or
less, and the first-pulse figure by 0.012 LSB or less.

After a reset the heater stays off for three clock periods, and the first live period is held
to a later one at the same code and trim.

| row | limit | tt | ss_cold | ss_hot | ff_hot | state |
| --- | --- | --- | --- | --- | --- | --- |
| whole-circuit duty error (whole bench) | ≤ 2% | 1.04% | | | | met |
| duty error at codes 64 to 448 (pwm) | ≤ 2% | 1.02% | 0.98% | 0.91% | 1.20% | met |
| duty at code 0 (pwm) | ≤ 2% | 0.89% | 0.69% | 0.67% | 1.17% | met |
| duty at code 0, stretch (pwm) | ≤ 0.5% | 0.89% | 0.69% | 0.67% | 1.17% | missed |
| duty at code 511 (pwm) | ≥ 98% | 99.26% | 99.45% | 99.44% | 99.00% | met |
| step from 255 to 256 (pwm, extracted array) | ≤ 1% | 0.11% | 0.64% | 0.33% | 0.03% | met |
| end-code steps, least (pwm) | ≥ 0.5 LSB | 1.01 | 1.06 | 1.04 | 1.00 | met |
| end-code steps, most (pwm) | ≤ 1.5 LSB | 1.12 | 1.13 | 1.13 | 1.10 | met |
| first live pulse against a later one (pwm, project row) | ≤ 1 LSB | 0.014 | 0.016 | 0.109 | 0.017 | met |
| heater node when on (heater, 85 C, four supply pairs) | ≤ 0.25 V | | | 0.037 V | | met |
| overhead at code 256 (power) | ≤ 350 µW | 266 µW | | | | met |
| duty sigma at code 128 (mismatch, 20 samples) | ≤ 1% | 0.095% | | | | met |
| test-mode count error (testmode) | ≤ 2 | 0.71 | 0.72 | 0.70 | 0.90 | met |
| heater turn-off after rst_n falls at code 448 (whole, project row) | ≤ 10 ns | 1.83 ns | | | | met |
| heater duty while reset is held (whole, project row) | 0 | 0% | | | | met |
| heater duty from the release to the first live edge (whole, project row) | 0 | 0% | | | | met |
| heater current while vdd < 0.7 V (supply, project row) | ≤ 10 µA | | 4.10 µA | | 3.97 µA | met |
| heater current after a 50 ns loss of vdd (supply, project row) | ≤ 10 µA | | 0.01 µA | | 0.07 µA | met |
| heater current while vhv ramps after vdd (supply, project row) | ≤ 10 µA | | 2.29 µA | | 2.88 µA | met |
| periods lost after power-up (supply, project row) | 0 | | 0 | | 0 | met |
| ramp source start-up after vdd (startup, project row) | ≤ 1 µs | 0.26 µs | 0.20 µs | 0.42 µs | 0.37 µs | met |
| current ratio sigma (matching, 20 samples, project row) | ≤ 2% | 0.60% | | | | met |
| comparator offset sigma at 0.22 V (matching, project row) | ≤ 2.2 mV | 1.79 mV | | | | met |

The drawn array signs off alone in signoff/cap_array.toml (SIGNOFF PASS in run C12): DRC, LVS,
its extraction, the carry step from 127 to 128 and the worst measured one-code step, and a
planted layout fault that LVS and the step row both catch. Its layout is in
doc/plots/cap_array_layout.png. The planted circuit fault (comparator inputs swapped) is caught by the
whole bench at tt (50.09% duty error in C12). A second one, the enables of array bits 5 and 6
swapped in the core, moves the model's agreement to 6.33 to 6.40% at the four corners in C12
(doc/notes/model.md), and the planted logic fault (the count shifted out LSB first) gives 19
failed checks of the logic bench.

The pwm bench, which carries the function rows, was also run once at the seven crossings of the
specification's ranges, outside CI, and meets every row there (doc/crossings.rst, with the block
benches at the same corners).

The logic bench runs the logic in Icarus around the real-number model. It checks the code path
for every code, blank and phase after reset, and the test counter against the model's pulse
widths, also after a vdd-first power-up, and it counts unknown outputs after resets at random
points. It reads 0 failed checks and 0 unknown outputs in C12. Its model runs at the design
values of model/nominal.params, not at a corner.

The real-number model is held to the transistors by the model bench (doc/notes/model.md), which
takes the model's parameters from block runs at the same corner. The figures below are the
model's (its DNL) and the model's against the whole circuit (agreement), from C12, with the
array from its extraction and every other block from its schematic. They equal those of
`signoff sim signoff/tauheat.toml model` on commit 5e1d43c:

| row | limit | tt | ss_cold | ss_hot | ff_hot | state |
| --- | --- | --- | --- | --- | --- | --- |
| model against the transistors at codes 64 to 448 (model) | ≤ 1% | 0.20% | 0.20% | 0.18% | 0.21% | met |
| model DNL over all codes but 255 to 256 (model) | ≤ 1 LSB | 0.47 | 0.37 | 0.35 | 0.59 | met |

The logic flow and the routed logic delays are not done yet.
The comparator's lag behind a slow ramp misses the 2 ns of the architecture
(doc/notes/comparator-delay.md), and three of the run-time budgets are missed. Everything that is
not met or not built is in signoff/pending, which CI prints.

Wall time of each run in C9, with up to eight runs sharing the 8 cores (in C12 the model bench
took 226 to 258 s a corner, and whole and pwm at tt 476 and 463 s):

| bench | runs | wall time of one run |
| --- | --- | --- |
| whole | tt | 392 s |
| pwm | four corners | 332 to 387 s |
| testmode | four corners | 174 to 190 s |
| supply | ss_cold, ff_hot | 123 to 132 s |
| mismatch | 20 samples at tt | 112 to 160 s |
| power | tt | 171 s |
| heater | four supply pairs at ss_hot | 45 to 52 s |
| startup | four corners | 6 s |
| matching | 20 samples at tt | 2 to 3 s |

CI wall time: 1745 s for `.ci/run` in C12, which ended SIGNOFF PASS for cap_array and SIGNOFF
OPEN for tauheat with only the three flow rows open. The planted faults took 447 s of it, most
of it the four model runs of the array fault. Before the model and logic benches, C9 took
1124 s, which ended SIGNOFF PASS for cap_array and SIGNOFF
OPEN for tauheat. The planted fault took 296 s of it. Run C10, the same on a clean clone of commit
cbf2a81 (which changes only the documents after C9), gave the same verdicts in 1015 s, with the
same function, first-pulse and vdd-first figures.

User time of one run, started side by side with up to six sharing the 8 cores (`bash -c 'time
signoff sim signoff/tauheat.toml BENCH --corner tt -j 1'` on commit 5669f20, supply at ss_cold,
mismatch with two samples): whole 302 s, pwm 284 s, testmode 182 s, power 123 s, supply 131 s and
a mismatch sample 116 s. The budgets are 240 s for a run and 90 s for a sample. The five periods
of the trim search and the third blank period added about four periods to every bench that
searches.

The notes and the design review also cite earlier runs of `.ci/run` on clean clones: C3 (commit
9bcff34, 931 s) and C5 (commit a594923, 1063 s). They came before the repair of the first live
period, the bracketing trim search, the new heat sense and the reset and vdd-first rows.

## Running it

The main job builds the logic for ngspice's d_cosim and runs the whole bench at tt, printing
its figures:

    make main

The project's own tests (measurement code, code sources and sizing tables):

    make test

`signoff sim signoff/tauheat.toml model --corner tt` runs the model bench at one corner,
`make layout` draws the core into build/gds, `make signoff` runs every bench at every corner
its rows name, `make crossings` runs the block benches and the pwm bench at the crossing corners
(`JOBS=8` runs eight at a time), `make tables`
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
| scripts/ | gm/ID and delay table generators, code source generator, cap_array drawing script, model bench |
| model/ | the real-number model and its design-value parameters |
| tables/ | generated sizing tables |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, block runs at the crossings, layout picture and notes on design failures |
| tests/ | tests of the measurement code |
