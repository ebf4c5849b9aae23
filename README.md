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

The datasheet, doc/datasheet.md, gives the pins, operating conditions, electrical
characteristics over the corners, timing, trim, test mode and supply sequencing, with its plots
in doc/plots.

## Results

The figures below come from run C14: `.ci/run` on a clean clone of commit fb5dad4 with an
empty HOME, beside the shared folder so that the lock was compared, which ran `signoff run` on
signoff/cap_array.toml and signoff/tauheat.toml on 8 cores. The drawn core, cap_array, is
simulated from its extraction in every bench, and every other block from its schematic. Each
bench searches its own trim code first. The co-simulated logic reaches the core after its routed
output delay from the flow, 1.87 ns, and the whole sequence runs again at the routed minimum,
0.47 ns (bench whole_min). Every run used reltol=1e-4 with the KLU solver and xtrtol=3, and
doc/notes/simulation-accuracy.md shows that reltol=1e-5 moves the pwm figures at tt, ss_cold and
ss_cold_rc_low and the whole bench at tt and ss_cold by 0.007% of the period or less, and the
first-pulse figure by 0.012 LSB or less.

After a reset the heater stays off for three clock periods, and the first live period is held
to a later one at the same code and trim.

| row | limit | tt | ss_cold | ss_hot | ff_hot | state |
| --- | --- | --- | --- | --- | --- | --- |
| whole-circuit duty error (whole bench, the second half of the period doubled by the missing edge and the period after it left out) | ≤ 2% | 1.04% | | | | met |
| the same at the minimum logic delay (whole_min, project row) | ≤ 2% | 1.04% | | | | met |
| duty error at codes 64 to 448 (pwm) | ≤ 2% | 1.03% | 0.99% | 0.91% | 1.20% | met |
| duty at code 0 (pwm) | ≤ 2% | 0.89% | 0.69% | 0.67% | 1.17% | met |
| duty at code 0, stretch (pwm) | ≤ 0.5% | 0.89% | 0.69% | 0.67% | 1.17% | missed |
| duty at code 511 (pwm) | ≥ 98% | 99.26% | 99.45% | 99.44% | 99.00% | met |
| step from 255 to 256 (pwm, extracted array) | ≤ 1% | 0.12% | 0.65% | 0.33% | 0.04% | met |
| end-code steps, least (pwm) | ≥ 0.5 LSB | 1.02 | 1.05 | 1.04 | 1.00 | met |
| end-code steps, most (pwm) | ≤ 1.5 LSB | 1.11 | 1.13 | 1.13 | 1.11 | met |
| first live pulse against a later one (pwm, project row) | ≤ 1 LSB | 0.008 | 0.024 | 0.089 | 0.017 | met |
| heater node when on (heater, 85 C, four supply pairs) | ≤ 0.25 V | | | 0.037 V | | met |
| overhead at code 256 (power) | ≤ 350 µW | 266 µW | | | | met |
| duty sigma at code 128 (mismatch, 20 samples) | ≤ 1% | 0.095% | | | | met |
| test-mode count error (testmode) | ≤ 2 | 0.71 | 0.72 | 0.70 | 0.90 | met |
| heater turn-off after rst_n falls at code 448 (whole and whole_min, project rows) | ≤ 10 ns | 1.83 ns | | | | met |
| heater duty while reset is held (whole and whole_min, project rows) | 0 | 0% | | | | met |
| heater duty from the release to the first live edge (whole and whole_min, project rows) | 0 | 0% | | | | met |
| heater current while vdd < 0.7 V (supply, project row) | ≤ 10 µA | | 4.10 µA | | 3.97 µA | met |
| heater current after a 50 ns loss of vdd (supply, project row) | ≤ 10 µA | | 0.01 µA | | 0.07 µA | met |
| heater current while vhv ramps after vdd (supply, project row) | ≤ 10 µA | | 2.30 µA | | 3.01 µA | met |
| periods lost after power-up (supply, project row) | 0 | | 0 | | 0 | met |
| first four live periods after a 40 ms loss of vdd (supply, project row) | ≤ 1 LSB | | 0.026 | | 0.024 | met |
| ramp source start-up after vdd (startup, project row, vdd rising in 0.5 µs, from vdd at 90%) | ≤ 1 µs | 0.26 µs | 0.20 µs | 0.42 µs | 0.37 µs | met |
| current ratio sigma (matching, 20 samples, project row) | ≤ 2% | 0.60% | | | | met |
| comparator offset sigma at 0.22 V (matching, project row) | ≤ 2.2 mV | 1.79 mV | | | | met |
| model against the transistors at codes 64 to 448 (model) | ≤ 1% | 0.20% | 0.20% | 0.18% | 0.21% | met |
| model DNL over all codes but 255 to 256 (model) | ≤ 1 LSB | 0.47 | 0.37 | 0.35 | 0.59 | met |
| logic bench failures and unknown outputs after reset (logic, model) | 0 | 0, 0 | | | | met |
| routing and DRC violations of the logic (flow) | 0 | 0 | | | | met |
| setup slack, slow corner with 5% derate (flow) | ≥ 0 | 0.136 ns | | | | met |
| hold slack, fast corner with 5% derate (flow) | ≥ 0 | 0.189 ns | | | | met |

The drawn array signs off alone in signoff/cap_array.toml (SIGNOFF PASS in C14): DRC, LVS, its
extraction, the carry step from 127 to 128 and the worst measured one-code step, and a planted
layout fault that LVS and the step row both catch. Its layout is in
doc/plots/cap_array_layout.png. The planted circuit fault (comparator inputs swapped) is caught by
the whole bench at tt. A second one, the enables of array bits 5 and 6 swapped in the core, moves
the model's agreement to 6.32 to 6.41% at the four corners (doc/notes/model.md), and the planted
logic fault (the count shifted out LSB first) fails 19 checks of the logic bench.

The pwm bench, which carries the function rows, was also run once at the seven crossings of the
specification's ranges, outside CI, and meets every row there (doc/crossings.rst, with the block
benches at the same corners). It ran first with the earlier fixed logic delay of 1.5 ns and
again with the routed 1.87 ns, on commit 82c1f5f, where the largest move was the first pulse at
ss_cold_rc_low, from 0.239 to 0.280 LSB.

The logic bench runs the logic in Icarus around the real-number model. It checks the code path
for every code, blank and phase after reset, and the test counter against the model's pulse
widths, also after a vdd-first power-up, and it counts unknown outputs after resets at random
points. Its model runs at the design values of model/nominal.params, not at a corner. The
real-number model is held to the transistors by the model bench (doc/notes/model.md), which
takes the model's parameters from block runs at the same corner.

The logic's top, tauheat_digital, goes through the kit's stock OpenROAD flow on sky130hd in the
flow bench (doc/notes/logic-flow.md): 218 cells, timed at ss_n40C_1v60 and ff_n40C_1v95 with a 5%
derate. Its outputs to the core arrive 0.478 to 1.864 ns after clk, within the 2.0 ns that the
settle pulse leaves at ff_hot. benches/logic_delays.spice carries those delays, rounded outward
to 10 ps, into every transistor bench, and the flow bench fails when the file no longer matches
the routed layout (`make logic-delays` writes it).

After a loss of vdd long enough for the comparators' stored offsets to leak away (16.4 ms at
ff_hot), the supply bench holds rst_n low until 1 us after vdd is back and holds the first four
live periods to later ones (doc/notes/vdd-long-loss.md).

The comparator's lag behind a slow ramp misses the 2 ns of the architecture
(doc/notes/comparator-delay.md), and the run-time budgets are missed. Everything that is not met
or not built is in signoff/pending, which CI prints.

CI wall time: 1755 s for `.ci/run` in C14, which ended SIGNOFF PASS for both configurations.
The planted faults took 378 s of it: 50.09% duty error for the swapped comparator inputs, a
model agreement of 6.32 to 6.41% for the swapped array bits and 19 failed logic checks for the
count shifted out LSB first. Run C15, the same on a clean clone of commit 243041f (which changes
only the documents and plots after C14), gave the same verdicts and every figure of
spec/values.csv unchanged in 1694 s. Run C16, `git clone . /tmp/clean && cd /tmp/clean && bash .ci/run` with an
empty HOME on commit 3588b0e (test inputs renamed, documents and the crossing runs), gave the
same verdicts and figures in 2136 s, with every run 20 to 40% slower than in C14, so the machine
was slower. It was not beside the shared folder, so the lock was not compared there. Wall time of single runs in C14, with up to eight runs
sharing the 8 cores:

| bench | runs | wall time of one run |
| --- | --- | --- |
| whole | tt | 437 s |
| whole_min | tt | 339 s |
| pwm | four corners | 379 to 422 s |
| supply | ss_cold, ff_hot | 324 to 354 s |
| testmode | four corners | 294 to 327 s |
| model | four corners | 193 to 254 s |
| mismatch | 20 samples at tt | 132 to 201 s |
| power | tt | 174 s |
| flow | once | 95 s |
| heater | four supply pairs at ss_hot | 54 to 65 s |
| startup | four corners | 7 to 9 s |
| matching | 20 samples at tt | 2 to 4 s |
| logic | once | 1 s |

The budgets are 240 s of user time for a whole-circuit run and 90 s for a mismatch sample, and
signoff/pending lists the user times that miss them.

The notes and the design review also cite earlier runs of `.ci/run` on clean clones: C1 (commit
497588e), C3 (9bcff34), C5 (a594923), C9 (50fe1c7) and C12 (e4db05e), and one sign-off run,
`signoff run signoff/tauheat.toml -j 6 --out build/preview` on commit 2e62bec, made before the
supply bench's long loss. They came before the routed logic delays, and C1 to C5 before the repair
of the first live period, the bracketing trim search, the new heat sense and the reset and
vdd-first rows.

## Running it

The main job installs the Python packages of requirements.txt, builds the logic for ngspice's
d_cosim, draws the core and runs the whole bench at tt, printing its figures:

    make main

The project's own tests (measurement code, code sources, sizing tables, the flow's report
parsers and the plot script), after the same set-up:

    make test

`signoff sim signoff/tauheat.toml model --corner tt` runs the model bench at one corner,
`make layout` draws the core into build/gds, `make flow` takes the logic through the flow into
build/flow, `make logic-delays` rewrites benches/logic_delays.spice from it, `make signoff` runs
every bench at every corner its rows name, `make plots` redraws the datasheet's plots from the
last sign-off run, `make crossings` runs the block benches and the pwm bench at the crossing
corners (`JOBS=8` runs eight at a time), `make tables` rebuilds the sizing tables in tables/ and
`.ci/run` does what CI does.

## Tools

The project needs ngspice (45, with d_cosim), Icarus Verilog, OpenROAD and Yosys with
OpenROAD-flow-scripts in $FLOW_HOME, KLayout's Python module, Python 3 with the packages of
requirements.txt (numpy, pytest, gdstk, matplotlib), the sky130A kit under $PDK_ROOT, and
`signoff`, the sign-off command that judges the figures against the specification. Only a last
line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Layout of the repository

| folder | contents |
| --- | --- |
| spice/ | one subcircuit per block and tauheat_core.spice, which connects them |
| rtl/ | tauheat_ctrl.sv, tauheat_count.sv and their top, tauheat_digital.sv |
| flow/ | the flow's configuration, constraints and report script for the logic |
| benches/ | the ngspice decks that signoff runs, their shared harness, the routed logic delays and block testbenches |
| scripts/ | gm/ID and delay table generators, code source generator, cap_array drawing script, model bench, flow bench, datasheet plots |
| model/ | the real-number model and its design-value parameters |
| tables/ | generated sizing tables |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review table, block runs at the crossings and notes on design failures |
| tests/ | tests of the measurement code, the flow's parsers and the plot script |
