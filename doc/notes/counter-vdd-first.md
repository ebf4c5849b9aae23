# Test counter after a vdd-first power-up

## How the counter reads the heater

tauheat_count catches each rising and falling edge of heat_on in a toggle flip-flop and
synchronises both toggles into the tclk domain, so an edge is seen even when the pulse or gap is
shorter than a tester cycle. Besides the edges, the counter needs the heater level in two places:

| where | what the level decides |
| --- | --- |
| both edges seen in one tester cycle | a short pulse (heater off after them, count 0) or a short gap (heater on, the next pulse has begun, count from 1) |
| 255 cycles with no edge after arming | the frame carries 255 (heater on) or 0 (heater off) |

## Failure

The counter used to take the level as the parity of the two synchronised toggles. Reset clears
both toggles, so the parity is only right if heat_on is low when rst_n is released. That fails
after a vdd-first power-up. With vdd up and vhv still at 0 V, the heater pulls the switch drain to
0 V, the heat sense reads the heater as on and heat_on is high as the reset ends. No rising edge
follows, so the parity reads off while heat_on is high. When vhv comes up heat_on falls, the fall
toggle flips, and from then on the parity reads on while the heater is off and off while it is on,
until the next reset.

Every count that takes a separate tester cycle for each edge is still right, because the edges
themselves are not affected. The two short cases are inverted. At code 0 a pulse that fits between
two samples is taken as a gap, and the counter runs on to the end of the next pulse (about 100
counts). At code 511 a gap that fits between two samples is taken as a short pulse and reads 0.

## Fix

The level now comes from a plain two-flop synchroniser of heat_on beside the toggle synchronisers,
with the same depth, so level_on is the level at the sample where the toggles show their edges.
The toggles still give the edges.

When both edges land between two samples, the counter now decides by the level after them
(level_on), not by the level before them (was_on). A synchronised level taken one sample earlier
would tell a pulse from a gap in an ideal simulation, but the toggle output moves one
clock-to-output delay after heat_on does. An edge within that delay ahead of a sample is then seen
by the level flop at that sample and by the toggle synchroniser only at the next one, so the level
before the two edges would already be the level between them. By the time both toggles have
flipped, heat_on has settled after its second edge, so the level after them is always the one that
we want.

## Results

The logic bench (`signoff sim signoff/tauheat.toml logic`) runs the logic around the real-number
model at its design values. Its vdd-first case forces the counter's heat_on high from before the
release until 1 us after it, inside blank, and then arms the counter at codes 0, 384 and 511 with
the tester clock on the period clock's edges and half a cycle later. The counts are taken at trim
0, because at mid trim the model's code 0 pulse and code 511 gap (0.7 ns at the comparator) are
shorter than its output chain's delay and never reach heat_on. At trim 0 the pulse at code 0 is
3.30 ns and the gap at code 511 is 2.3 ns.

| counter | failures | worst count error | vdd first, code 0, tclk late | vdd first, code 511, tclk late |
| --- | --- | --- | --- | --- |
| parity (commit c847d5d) | 2 | 99.54 | 100 counts against 3.30 ns | 0 counts against 497.7 ns |
| synchronised level (commit 9150f0c) | 0 | 0.75 | 0 counts | 100 counts |

The testmode bench now ramps vhv from 0 V to its corner value between 111 ns and 611 ns, after the
release of rst_n at 11 ns and ahead of the first arming at 1170 ns, so every arming follows a
vdd-first start. The bench checks that heat_on is high at the release and falls before the first
arming, and reports a count error of 255 otherwise. heat_on fell at 200.8 ns at tt, 188.1 ns at
ss_cold and 200.1 ns at ff_hot. Runs of `signoff sim signoff/tauheat.toml testmode --corner
CORNER`, schematic with the extracted array:

| counter | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| parity (c847d5d counter on the bench of commit bf8f6e5) | 0.716 | 255 | not run |
| synchronised level (commit bf8f6e5) | 0.716 | 0.715 | 0.901 |

We also wrote out the waveforms of a copy of the tt run (ngspice on its run.sp, with heat,
heat_on, vhv, rst_n, clk and blank saved). With the heater off, heat followed vhv within 2 mV
through the ramp. heat_on stayed at 1.8 V from time 0 through the release of rst_n at 11 ns and
fell at 200.8 ns, when heat passed 0.90 V, and it had no other edge until the first code 0 pulse
at 1218 ns.

The parity counter passes at tt, because at both tester clock phases each edge of the 4.76 ns
pulse at code 0 and of the 4.0 ns gap at code 511 fell in a cycle of its own. At ss_cold the pulse
at code 0 is 3.58 ns and the gap about 2.9 ns, and with the tester clock half a cycle late both
edges fell between two samples, as the counts show. The parity counter then sent no frame within
the window after the code 0 arming and read 0 against 497.1 ns at code 511. The new counter read 0
and 100 counts in the same two armings, so the bench now takes both short cases at ss_cold.

The new counter was later run in CI run C12 (commit e4db05e), which gave 0.716, 0.715, 0.698
and 0.901 at tt, ss_cold, ss_hot and ff_hot. It was also run at the seven crossing corners, where
it gave 0.33 to 0.83 (doc/crossings.rst). The parity counter was not run at ss_hot, at ff_hot or
at the crossings.