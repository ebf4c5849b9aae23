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
search, in run C1: `.ci/run` on a clean clone of commit 497588e with an empty HOME, which ran
`signoff run signoff/tauheat.toml` on 8 cores. Every run used reltol=1e-4 with the KLU solver
and xtrtol=3, which moved no pwm or whole figure by more than 0.005% of the period against
reltol=1e-5 (doc/notes/simulation-accuracy.md).

| row | limit | tt | ss_cold | ss_hot | ff_hot | state |
| --- | --- | --- | --- | --- | --- | --- |
| whole-circuit duty error (whole bench) | ≤ 2% | 0.98% | | | | met |
| duty error at codes 64 to 448 (pwm) | ≤ 2% | 1.02% | 1.26% | 1.06% | 1.18% | met |
| duty at code 0 (pwm) | ≤ 2% | 1.14% | 1.29% | 1.25% | 1.47% | met |
| duty at code 0, stretch (pwm) | ≤ 0.5% | 1.14% | 1.29% | 1.25% | 1.47% | missed |
| duty at code 511 (pwm) | ≥ 98% | 99.03% | 98.84% | 98.87% | 98.70% | met |
| step from 255 to 256 (pwm) | ≤ 1% | 0.011% | 0.50% | 0.34% | 0.53% | met on the schematic |
| end-code steps, least (pwm) | ≥ 0.5 LSB | 0.94 | 0.92 | 0.93 | 0.96 | met |
| end-code steps, most (pwm) | ≤ 1.5 LSB | 1.02 | 1.07 | 1.04 | 1.00 | met |
| heater node when on (heater, 85 C, four supply pairs) | ≤ 0.25 V | | | 0.037 V | | met |
| overhead at code 256 (power) | ≤ 350 µW | 235 µW | | | | met |
| test-mode count error (testmode) | ≤ 2 | 0.77 | 0.84 | 0.73 | 0.80 | met |
| duty sigma at code 128 (mismatch, 20 samples) | ≤ 1% | 2.29% | | | | missed |

The duty sigma is missed because the comparator's input offset (a sigma of about 70 mV against a
threshold near 0.4 V) acts as a gain error wider than the trim range, so five of the 20 samples
end on a trim rail (doc/notes/mismatch-spread.md). The model, the logic bench and flow, the
drawn core, the supply bench and the planted faults are not built yet. Rows that are not met
yet, and parts that are not built yet, are listed in signoff/pending, which CI prints.

Wall time of each run in C1, with eight runs sharing the 8 cores:

| bench | runs | wall time of one run |
| --- | --- | --- |
| whole | tt | 322 s |
| pwm | four corners | 214 to 261 s |
| testmode | four corners | 529 to 556 s |
| mismatch | 20 samples at tt | 95 to 121 s |
| power | tt | 98 s |
| heater | four supply pairs at ss_hot | 43 to 45 s |

Alone on one core, the whole bench took 346 s at tt, set-up included (`signoff sim signoff/tauheat.toml whole
--corner tt` on commit 6e262e5), against a budget of 240 s. CI wall time: 997 s for `.ci/run` in C1,
which ended SIGNOFF OPEN.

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
