# Onset comparator stuck after power-up

## Failure

The pwm bench at ss_cold at reltol=1e-5 (Sparse, no xtrtol) never saw an onset, while the
project's setting gave every figure. Written out with the onset replica's nodes (the run.sp of
`signoff sim` on commit 8732819 with only the `[spice]` table changed, stopped after six
periods), the replica comparator's hold node sat at 0 V from the operating point on. The hold
device was then off, out1 stayed high and the comparator output stayed high, so the onset never
had a rising edge. led, the flip-flop clocked by the onset, never set, and the replica's reset
came from settle alone. Settle is about 2 ns long, and the comparator closes its store only about
8 ns into a reset, so the hold node was never filled and the state held for good. Codes below
256 got no pulse and codes from 256 up kept the heater on.

The tighter setting only picked the other operating point, but nothing in the circuit kept it
out: any start with an empty store and a high output locks the replica up. The supply bench,
which powers the macro up from zero at code 511, did not reach this state on the old circuit,
and no row looked at the off gaps of code 511, where a stuck onset only leaves the heater on.

## Fix

The replica is now held in reset through blank as well (onset_rst = settle or led or blank),
like the main ramp. The logic asserts blank after every reset, so the replica's comparator gets a
long reset and stores its offset before the first period that counts.

## Result

The same six-period run at reltol=1e-5 at ss_cold with the fix: the replica's store closed
during blank, and the first onset after blank rose 17.0 ns after the clock edge at 700 ns (12 ns
after the ramp release), with a heater pulse after it. The whole pwm bench at ss_cold then gave
every figure at reltol=1e-5, within 0.006% of the period of the project's setting (see the note on
simulation accuracy).

The supply bench now counts the periods after blank, from the second on, in which the heater does
not turn off at the onset (powerup_lost_periods, project row powerup_pulses). It powers the macro
up from zero and holds reset for 1 us after vdd. With the fix it reads 0 at ss_cold and ff_hot
(`signoff sim signoff/tauheat.toml supply --corner ss_cold,ff_hot`, schematic with the extracted
array). The count was not run on the old circuit from a stuck start, because the supply bench's
power-up does not reach that state, so the row has not been shown to catch it.
