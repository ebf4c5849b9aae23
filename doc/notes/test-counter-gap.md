# Test counter and a gap shorter than a tester cycle

## Failure

In the full sign-off run on commit fff73ff, the testmode bench read a count of 0 for the last
arming at ss_cold, against a pulse of 497.3 ns (count error 99.46). That arming falls 30 ns ahead
of the first code-511 edge, while the code-384 pulse of the period before is still on. The
384 pulse ends at the next onset and the 511 pulse starts at the code-0 crossing, 2.7 ns later
at ss_cold. heat_on followed the gap cleanly (waveforms of the same deck, written out and
plotted), but both edges flipped their toggles within one tclk cycle.

tauheat_count treated two edges in the same cycle as a pulse shorter than a cycle and shifted
out 0. At tt the gap is 3.8 ns and the edges happened to land in different cycles. The onset
replica made the gap at code 511 shorter than it was with the delay-line onset (5.8 ns at
ss_cold), which is what exposed the fault.

## Fix

Both edges in one cycle are now read against the level before that cycle. With the heater off
before, they are a short pulse and count 0, as before. With the heater on before, they are a
short gap, so the next pulse has begun and the counter starts at 1. The testmode bench at
ss_cold then read a count error of 0.717 (`signoff sim signoff/tauheat.toml testmode --corner
ss_cold` on commit e9f2792, schematic with the extracted array).

The level before the cycle was the parity of the two toggles, which a vdd-first power-up
inverts. The counter now reads the level after the two edges from a synchroniser of its own
(note: Test counter after a vdd-first power-up).
