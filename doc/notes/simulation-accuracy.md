# Simulation accuracy and solver settings

The benches first ran `tran 1n` at ngspice's default tolerances. At ss_cold the pwm bench lost
whole periods: done rose, but the crossing flag (the dfrtp that done clocks) never set, so the
ramp ran into its clamp and the heater stayed on (see the note on lost crossings at ss_cold).
The same deck at reltol=1e-4 gave the right pulse in every period. Because ngspice sets trtol
to 1 as soon as XSPICE devices are in the deck ("Reducing trtol to 1 for xspice 'A' devices"),
the local truncation error limit was already tight, and the default reltol of 1e-3 was what let
the flop's internal nodes be stepped over.

We compared the pwm bench at tt and ss_cold over several settings. Each row is one
`signoff sim signoff/tauheat.toml pwm --corner CORNER` on the schematic, run from a clone of
commit ee89c08 with the `[spice]` settings of the row. The reference row is the tightest
setting. Wall times are with four to eight runs sharing the 8 cores, so they compare only
roughly.

| setting | ss_cold duty error (%) | ss_cold step (%) | ss_cold duty at 0 (%) | tt duty error (%) | tt step (%) | tt duty at 0 (%) | wall time ss_cold / tt (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| default (reltol 1e-3, Sparse) | 86.59 (lost periods) | 0.208 | 1.2924 | | | | 203 / |
| reltol 1e-4, Sparse | 1.2555 | 0.5008 | 1.2937 | | | | 417 / |
| reltol 1e-4, KLU | 1.2561 | 0.5002 | 1.2938 | 1.0132 | 0.0087 | 1.1252 | 338 / 372 |
| reltol 1e-4, KLU, max step 5 ns | 1.2560 | 0.5003 | 1.2937 | 1.0127 | 0.0076 | 1.1389 | 311 / 338 |
| reltol 1e-4, KLU, max step 0.2 ns | 1.2549 | 0.5001 | 1.2934 | | | | 467 / |
| reltol 1e-4, KLU, xtrtol 7 | 1.2454 | 0.4932 | 1.2886 | 1.0048 | 0.0090 | 1.1111 | 205 / 231 |
| reltol 1e-4, KLU, xtrtol 3 (chosen) | 1.2551 | 0.5021 | 1.2927 | 1.0162 | 0.0110 | 1.1390 | 267 / 292 |
| reltol 1e-5, Sparse (reference) | 1.2566 | 0.5009 | 1.2966 | 1.0129 | 0.0070 | 1.1398 | 794 / 903 |

The chosen setting is reltol=1e-4 with KLU and `set xtrtol=3`, in the `[spice]` table of
signoff/tauheat.toml, so it reaches every run. Against the reference it moves every pwm figure
by 0.004% of the period or less at both corners, and the end steps by 0.03 LSB or less. xtrtol=7
was faster but moved the duty at code 0 at tt by 0.029%, which leaves too little of the 0.05%
that we allow for accuracy. A 5 ns maximum step saved about 10% and changed nothing at this
reltol. It is not used, because the saving is small and it gives the integrator more room to
step over a latch.
The trim code found was the same in every row (17 at ss_cold, 15 at tt).

The time points are not spread evenly. In the run at reltol 1e-4 with KLU at ss_cold (52,628
points), 24,000 fall in the 20 ns after each rising clock edge and 14,600 in the 10 ns after
each falling edge, while the falling edge does nothing but ripple down the 25-cell delay line of
the pulse former. The ramp itself costs little.

The whole bench at tt was compared the same way, each setting in one `signoff sim
signoff/tauheat.toml whole --corner tt` from a clone of commit ee89c08 with the new harness. At
the chosen setting it read 0.98073% (481 s of wall time, ten runs sharing the cores), and at
reltol=1e-5 with KLU 0.98041% (1095 s). The duty of every one of its 15 measured periods moved
by 0.0042% of the period or less. The whole bench has not been compared at ss_cold.

## Check on the final design

After the corner and mismatch work (one-gate ramp source, offset-storing comparator, onset
replica, extracted array) the pwm bench was run again at reltol=1e-5 with the Sparse solver and
no xtrtol, from a clone of commit e004aa3 with only the `[spice]` table changed, against the
chosen setting in run C3 of the README.

| figure at tt | chosen setting (C3) | reltol 1e-5 | difference |
| --- | --- | --- | --- |
| duty at code 0 (%) | 0.9016 | 0.8992 | 0.0024% of the period |
| duty at code 511 (%) | 99.2428 | 99.251 | 0.0082% |
| step 255 to 256 (%) | 0.226 | 0.212 | 0.014% |
| duty error (%) | 1.0452 | 1.0444 | 0.0008% |
| end steps (LSB) | 1.000 to 1.129 | 1.021 to 1.106 | 0.023 LSB |

The trim code was 18 in both. At ss_cold the same reltol=1e-5 run never saw the onset rise in
any period (the trim search found no onset from period 5 on and the bench stopped with an
error), while the chosen setting gives every figure there (run C3). The cause has not been
found: it may be the replica comparator's first offset store after the operating point, which
could settle differently at the tighter setting, or the Sparse solver. The next section
shows the check once the onset store was fixed.

## Step limit of the supply bench and the tester clock

The supply bench prints on a 1 ns grid, and ngspice takes the print step as its largest time
step unless told otherwise. Most of that run lies between clock edges and on slow supply ramps,
so it ran at the 1 ns limit there. With a 5 ns limit the run at ss_cold took 11,944 time points
in place of 19,037 and moved every figure by 0.005 uA or less (heater_off_ua 4.0384 against
4.0413 uA, vdd_first_ua 2.2571 against 2.2603 uA), with no lost period in either (both runs on
the schematic, copies of one `signoff sim signoff/tauheat.toml supply --corner ss_cold` run
folder with only the step limit changed).

The tester clock of the testmode bench was a pulse with 0.5 ns edges through 50 ohm into 5 fF.
Each of its four corners a cycle was a breakpoint with an RC corner behind it, and the windows
in which it runs took about 37 time points a cycle. A triangle with no capacitor gives the
logic the same edges at vdd/2. Over the first three windows at tt (a shortened copy of the
run) the time points fell from 14,968 to 8,428 accepted and the Newton iterations from 59,479 to
44,549. The count error over the four corners is 0.80, 0.72, 0.70 and 0.88 counts against 0.71,
0.71, 0.78 and 0.74 before. The counts move by one where a pulse edge falls close to a clock
edge, which the 2-count limit allows for.


## Check after the onset store fix

The replica comparator is now held in reset through blank (see the note on the onset store at
power-up), which was the state that the failed reltol=1e-5 run at ss_cold had started in. With
it, the pwm bench at ss_cold at reltol=1e-5 (Sparse, no xtrtol) ran through, on commit d154a43
with only the `[spice]` table changed, against the chosen setting on the same commit:

| figure at ss_cold | chosen setting | reltol 1e-5 | difference |
| --- | --- | --- | --- |
| duty at code 0 (%) | 0.6586 | 0.6536 | 0.0050% of the period |
| duty at code 511 (%) | 99.48 | 99.482 | 0.002% |
| step 255 to 256 (%) | 0.596 | 0.5984 | 0.0024% |
| duty error (%) | 0.8056 | 0.805 | 0.0006% |
| end steps (LSB) | 1.035 to 1.126 | 1.041 to 1.120 | 0.006 LSB |

The trim code was 18 in both. The whole bench was then compared at tt and ss_cold on commit
6d386cb (the ramp source with its start-up pull-down, the previous vdd monitor), each corner in
one `signoff sim ... whole` at each setting:

| whole bench | chosen setting | reltol 1e-5 | largest change of one period's duty |
| --- | --- | --- | --- |
| tt, duty error (%) | 1.0430 | 1.0397 | 0.005% of the period |
| ss_cold, duty error (%) | 1.3108 | 1.3062 | 0.005% of the period |

The largest change counts the periods that the error is taken over. Period 29, whose threshold
was integrated over the two periods around the missing edge and which the error leaves out,
moved by 0.06% at tt and 0.10% at ss_cold. The trim code was 18 at every run. Every figure that
a row judges therefore moves by well under the 0.05% of the period that we allow for accuracy.

The pwm bench with the repeated first live period was compared on commit 5669f20, at tt and at
the crossing ss_cold_rc_low, where the first pulse differs most (`signoff sim` of
benches/crossings/crossings.toml, and of a copy with reltol=1e-5 made outside the tree):

| pwm bench | chosen setting | reltol 1e-5 |
| --- | --- | --- |
| tt, first pulse (LSB) | 0.003 | 0.009 |
| tt, step 255 to 256 (%) | 0.114 | 0.108 |
| tt, duty error (%) | 1.029 | 1.022 |
| ss_cold_rc_low, first pulse (LSB) | 0.239 | 0.227 |
| ss_cold_rc_low, step 255 to 256 (%) | 0.005 | 0.004 |
| ss_cold_rc_low, duty error (%) | 1.313 | 1.314 |

The trim codes were the same (18 and 20). The first pulse moves by 0.012 LSB at most, against a
margin of 0.76 LSB to its row.
