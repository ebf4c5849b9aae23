# Reset with the heater on, and vhv after vdd

## Reset path

rst_n goes straight into the pulse former as well as into the logic. There it sets blank_held and,
through an inverter, forces low the NOR output that enables pwm, so the heater is cut within a few
gate delays of rst_n falling, with no clock edge needed. In the logic, the synchroniser clears run_n at
once, which sets blank, clears the code register and holds the onset replica in reset. After the
release, two clock edges pass through the synchroniser, the next three start blank periods and the
sixth edge is the first live one.

## Whole bench

Before this change the whole bench asserted the reset after a code-255 pulse had ended and held code
0 on the pins, so the heater was already off and a circuit that ignored the reset still passed. The
bench now asserts rst_n 0.3 T into period 11, which runs at code 448, so the heater is on (code 448
turns it on about 85 ns after the edge at tt). Code 448 stays on the pins through the hold and the
two synchroniser edges, so a circuit that let the code through would pulse there.

| edges | codes | what happens |
| --- | --- | --- |
| 6 to 10 | 255 | trim search |
| 11 | 448 | pulse on, reset asserted 0.3 T after the edge |
| 12 to 21 | 448 | reset held for 10 periods, released 0.3 T after edge 21 |
| 22, 23 | 448 | reset synchroniser |
| 24 to 26 | 300, 100, 300 | blank |
| 27 to 32 | 100, 300, 100, 255, 256, 255 | live |
| 33 | 200 | missing clock edge |
| 34 to 36 | 200, 448, 200 | live, the run ends with the pulse of edge 36 |

The run stops at edge 36 plus 0.6 T, five periods later than before. Two of them come from the
longer trim search, one from the third blank period and two from starting the reset in a live period
after the search.

| figure | how it is read |
| --- | --- |
| reset_off_ns | from rst_n falling through vdd/2 to the heater node rising through vhv/2 |
| reset_duty_pct | time that the heater node spends below vhv/2 from that turn-off until rst_n rises through vdd/2, over that window |
| blank_duty_pct | largest duty of periods 21 to 26, from the release to the first live edge |
| duty_error_pct | largest error against code/512 over periods 21 to 36, with 0 expected up to period 26 and periods 33 and 34 left out |

The first live period (27) counts in the duty error. The reset figures are read by
benches/reset_hold.inc. The heater must be on when rst_n falls, or the bench prints an error. A
heater that is still on at the release also gives an error, and reset_off_ns is then the whole hold
(5000 ns) with reset_duty_pct at 100. A missing reset edge gives an error with 1e6 ns and 100%.
tests/test_harness_benches.py holds the include to a known waveform (3.55 ns and 4.005%) and to each
of these failures.

### Results

`signoff sim signoff/tauheat.toml whole --corner tt -j 1` on commit c79784f, on the schematic with the
extracted array, 264 s of wall time with one other run beside it:

| figure | tt |
| --- | --- |
| trim code | 18 |
| duty_error_pct | 1.040 |
| blank_duty_pct | 0 |
| reset_off_ns | 1.83 |
| reset_duty_pct | 0 |

Run C9 of the README, on a later tree, reads 1.04%, 0%, 1.83 ns and 0% for the same four figures.

The worst duty error is period 29 (code 100, 20.57%), and the first live period reads 20.49%. In the
written-out waveform of a copy of that deck, the heater node passed vhv/2 1.8 ns after rst_n and
reached 4.97 V 3 ns later. It then stayed within 1 uV of vhv through the hold, the synchroniser
edges and blank, and the first pulse after the release started 18.3 ns after edge 27.

We also ran a copy of that deck (ngspice on its run.sp) in which the macro and the logic never see
the second reset, because their rst_n pins were tied to a source that rises once at 10 ns. The
code-448 pulse then ran on to the onset of edge 12, and the pulses went on through the hold:

| figure | circuit | reset ignored |
| --- | --- | --- |
| reset_off_ns | 1.83 | 368 |
| reset_duty_pct | 0 | 85.8 |
| blank_duty_pct | 0 | 86.8 |
| duty_error_pct | 1.040 | 86.8 |

A circuit whose pulse former ignored rst_n while the logic still blanked would turn off at the next
onset too, so it would show only in reset_off_ns and reset_duty_pct.

## vhv after vdd in the supply bench

The supply bench covered vhv first and a loss of vdd, but its vdd-first figure read the heater while
vhv came back with the logic running at code 511, which is the heater's on current, and no row used
it. heater_off_ua reads only while vdd is below 0.7 V, so a vdd-first case could never enter it.

The bench now ends with a real vdd-first case. The reset is asserted with vdd present, vhv is taken
down, held at 0 for 1 us and ramped back up in 0.5 us, and the reset is released 200 ns after vhv is
up. vdd_first_ua is the largest heater current averaged over 20 ns, like the power-up figures, over
every window that lies between the start of that ramp and the release. The average keeps out the
few-ns spike that the switch drain couples as its driver wakes with vhv, and a switch that conducts
shows as milliamperes. The bench checks that rst_n stays below vdd/2 and vdd above 90% of its value
over that span, and prints an error with 1e6 uA otherwise.

vhv is not quite at a cold start when it ramps. In a copy of the ss_cold deck with the output
stage's nodes saved, the level shifter's on_n and present_hv, and the switch driver's stages, still
held 0.32 to 0.53 V after 1 us at vhv = 0, while the monitor rail and the switch gate were at 0 V.
The largest point-by-point current in the same span was 2.39 uA there, so the 20 ns average leaves
out no spike of note in this case. The rest of the bench follows the three blank periods (8 to 10),
so vdd is still lost 150 ns into the fourth live period.

`signoff sim signoff/tauheat.toml supply --corner ss_cold,ff_hot -j 1` on commit bbe4cb9, ahead of
the new heat sense, schematic:

| figure | ss_cold | ff_hot |
| --- | --- | --- |
| vdd_first_ua | 2.30 | 2.86 |
| vhv_first_ua | 4.14 | 4.01 |
| vdd_lost_ua | 0.092 | 0.162 |
| heater_off_ua | 4.14 | 4.01 |
| off_peak_ua | 28.5 | 18.5 |
| heater_on_ma | 7.30 | 7.29 |
| heater_off_vdd (V) | 1.24 | 1.06 |
| powerup_lost_periods | 0 | 0 |

The figures that the README listed for the supply bench before read as in its run C5. With the native pass device
of the heat sense and its first keeper, vdd_first_ua rose to 11.6 uA at ff_hot, and the longer keeper
brought it back to 2.88 uA (doc/notes/sense-kick.md).
