# vdd back after a long loss

Each comparator stores its offset on a 50 fF MIM capacitor (node hold) while its ramp is in
reset. Once vdd is gone, nothing refreshes that charge, and it leaks into vss through the store
switch and its junctions. After a short loss the comparators come back with their offsets still
stored, but after a long one they wake with empty stores, as at a power-up from 0 V. The logic
must therefore not run the heater until both stores have been filled again. We make that the
user's reset requirement:

- rst_n must follow vdd down, and must be held low while vdd is below its range (1.62 V) and for
  1 us after vdd is back in range.

The 1 us is the hold that ramp_source already needs after a power-up
(doc/notes/source-startup.md). The reset holds both ramps in reset, so both stores fill again
while it lasts (at ff_hot they were back at 0.733 V 300 ns after vdd reached its level), and the
two synchroniser edges and three blank periods that follow repeat the power-up sequence.

## Leak of the stored offsets

The block bench benches/blocks/hold_leak.sp stores the offsets of two main comparators through
one reset on the corner's threshold. The ramp of one is released before vdd goes, so its store is
open, and the other stays in reset, as both comparators are at code 511 when the supply bench
loses vdd. vdd then falls to 0 in 50 ns. The leak time runs from the start of the fall until the
hold node is down to 10% of its stored voltage. At that level the hold device carries nothing and
the store is as empty as after a power-up. The node keeps falling toward vss and settles at no
other level.

ngspice's default gmin (1e-12 S across each junction) drains 50 fF with a time constant of 50 ms,
which is faster than the devices leak at tt and ss_cold, so the deck sets gmin to 1e-15 S.

| corner | threshold (V) | stored, released / in reset (V) | in reset after the fall (V) | leak time, released / in reset |
| --- | --- | --- | --- | --- |
| ff_hot | 0.599 | 0.706 / 0.717 | 0.499 | 16.4 ms / 11.3 ms |
| tt | 0.376 | 0.756 / 0.764 | 0.590 | 5.6 s / 4.8 s |
| ss_cold | 0.232 | 0.800 / 0.805 | 0.667 | 143 s / 132 s |

`signoff sim benches/crossings/crossings.toml hold_leak --corner ff_hot,tt,ss_cold` on commit
9d2fd0d, schematic. The store in reset loses about a third of its voltage during the fall itself,
because it stays closed until the logic dies. At ss_cold the 143 s are still set by the lowered
gmin (a time constant of 50 s), so the devices hold the charge longer than that. The same deck
with the default gmin (a copy of the run folders, outside CI) gave 12.2 ms / 9.8 ms at ff_hot,
122 ms at tt and 144 ms at ss_cold, which is gmin alone at the last two.

ff_hot leaks fastest, and 16.4 ms sets the length of the loss in the supply bench.

## Supply bench

After its power-up at code 511 the supply bench drops vdd in 50 ns with the heater on, as
before, and keeps it at 0 for 40 ms. The clock stops after edge 14, 150 ns before vdd goes, and
runs again from the first edge on the same grid after vdd is back at its level. The reset source
stays high while vdd falls, so rst_n follows vdd down through its kit buffer, and it is low from
the end of the fall until 1 us after vdd is back at its level. Code bit 8 falls during the loss,
so the logic comes back at code 255, the longest ramp. After two synchroniser edges and three
blank periods, six live periods run at code 255 and trim 16. Each of the first four is held to a
later period on the same reference capacitor (1 and 3 to 5, 2 and 4 to 6), and the worst
difference is printed in LSB (T/512) as vdd_back_lsb, with the project row vdd_back_pulses
(at most 1 LSB). The bench also prints hold_left_pct, the larger share of the stored hold voltage
that either comparator still has when vdd returns. The vdd-first case follows as before.

| corner | hold left at the end of the loss | duty of live periods 1 to 6 (%) | vdd_back_lsb |
| --- | --- | --- | --- |
| ss_cold | 43.8% | 51.021, 51.016, 51.025, 51.021, 51.024, 51.023 | 0.041 |
| ff_hot | 0.0% | 52.010, 52.019, 52.013, 52.019, 52.010, 52.022 | 0.015 |

`signoff sim signoff/tauheat.toml supply --corner ss_cold,ff_hot -j 2` on commit 9d2fd0d,
schematic with the extracted array. At ss_cold the store keeps about half its voltage over 40 ms
in the simulation (gmin sets its decay there), so that corner covers a partly leaked store and
ff_hot an empty one. Neither needed a change to the circuit.

The figures that the bench read before moved by 0.006 uA and 0.001 V at most:

| figure | ss_cold before / after | ff_hot before / after |
| --- | --- | --- |
| heater_off_ua | 4.0967 / 4.0951 uA | 3.9670 / 3.9669 uA |
| vdd_lost_ua | 0.0098 / 0.0102 uA | 0.0661 / 0.0661 uA |
| vdd_first_ua | 2.2927 / 2.2949 uA | 2.8796 / 2.8853 uA |
| heater_off_vdd | 1.2367 / 1.2374 V | 1.0617 / 1.0625 V |
| powerup_lost_periods | 0 / 0 | 0 / 0 |

"Before" is the same command on commit 2466a0f.

## Time steps

ngspice keeps one largest step for a whole transient. The 5 ns limit that the bench used would
take eight million steps through the loss, and with the limit raised to 100 us the first runs
went wrong in two ways.

- With no other bound (and a loss of 25 ms), the step grew large in the quiet stretches, and at
  one clock edge after the loss the solver stepped over the delay line, so no settle pulse came
  and one reference capacitor integrated for two periods. The live periods at ff_hot read 49.87
  to 52.22% in that run, 10.6 LSB apart.
- With the step bounded near 4.5 ns, the onset flip-flop (led) at ff_hot set 7 ns after settle
  had cleared it, with no edge on its clock, while the replica ramp was still below the
  threshold. A node inside the flip-flop stood at 2.3 V, above vdd, in the same step, so the
  solver had jumped to the latch's other state. That period came out as an inverted pulse and the
  bench stopped with an error.

Both were found in copies of the ff_hot run folder with the threshold, both ramps and their
comparators' nodes, settle, led, crossed and the flip-flop's internal nodes saved. The bench now
bounds the step through the truncation error of two pairs of spare sources in quadrature on
1 pF each. A 100 ns pair holds the step between 2.3 and 4.5 ns everywhere except the loss, as the
old 5 ns limit did, and a 25 ns pair holds it below 1.1 ns through the live periods after the
loss. With the 25 ns pair over the whole run, the live periods at ff_hot read 52.01 to 52.02%
and vdd_back_lsb 0.064, against 0.015 with the pair on the live periods only.

## With the routed logic delay

The benches now take the logic's routed maximum output delay, 1.87 ns, in place of the fixed
1.5 ns (benches/logic_delays.spice). With that delay alone, the supply bench at ff_hot lost one
period after power-up (row powerup_pulses): in the first live period before the loss, led set
13 ns after the edge with no onset edge, the same flip of the latch as above under the 100 ns
pair's steps, so that period ran as a lower-half pulse and the next had no turn-off at its onset.
The 25 ns pair now also runs from just before the first live edge after power-up until 1 us after
vdd falls, and the period came out right again:

| corner | hold left at the end of the loss | duty of live periods 1 to 6 (%) | vdd_back_lsb |
| --- | --- | --- | --- |
| ss_cold | 43.8% | 51.018, 51.020, 51.025, 51.017, 51.023, 51.018 | 0.026 |
| ff_hot | 0.0% | 52.015, 52.018, 52.018, 52.014, 52.020, 52.017 | 0.024 |

`signoff sim signoff/tauheat.toml supply --corner ss_cold,ff_hot -j 2` on commit c5d326c,
schematic with the extracted array, every supply row met (powerup_lost_periods 0 at both). It
took 614 s of user time for the two corners together.

## Run time

User CPU time of `signoff sim signoff/tauheat.toml supply` at one corner, two runs side by side:

| corner | commit 2466a0f | commit 9d2fd0d |
| --- | --- | --- |
| ss_cold | 173 s | 359 s |
| ff_hot | 192 s | 407 s |

The same two corners run together with `-j 2` took 336 s before and 694 s after. The loss itself
costs about 500 time points. The rest comes from the 1 us reset hold, the seven edges before the
first live one, the six live periods at code 255 and the fine steps through them: the run at
ff_hot now holds 29900 time points against 12900 before. Both corners are now over the 240 s of
a whole-circuit run.
