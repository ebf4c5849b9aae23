# The tester clock set the testmode run time

A clean-clone CI run of commit ee89c08 (1192 s in all, schematic, default tolerances) was
reported with the testmode bench at 739 to 766 s at each corner, against 230 to 271 s for
the pwm bench. We did not repeat that run. Its 200 MHz tester clock was a pulse source that
ran through the whole 15.6 us transient, and every edge of a pulse source is a breakpoint
of the analog solver, whether or not anything listens to it.

Fix: the harness builds the tester clock from eight pulse sources in series, one for each
arming of the counter, each limited to 150 cycles by the pulse count of ngspice's pulse
source. The clock therefore exists only from 10 ns ahead of each arming until the frame has
been shifted out. Each code now holds two periods instead of three, and the second four armings
run half a tester cycle later, as before. The transient ends at 11.2 us instead of 15.6 us.

The new deck gave a count error of 0.77 at tt (`signoff sim signoff/tauheat.toml testmode
--corner tt` on the schematic, from a clone of commit ee89c08 with the new harness, reltol
1e-4, KLU, trtol 1) in 575 s of wall time while seven other runs shared the cores. At the
final settings it took 529 to 556 s a corner in run C1 of the README, with count errors of
0.73 to 0.84.
