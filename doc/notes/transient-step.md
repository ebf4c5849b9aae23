# Whole-circuit transients ran at a fixed 20 ps step

The first whole-core run (6.1 µs at tt, fixed codes, no trim search) took 18 minutes of CPU and
stored 305,841 time points, one every 20 ps. ngspice takes the print step of `tran` as the largest
internal step when no maximum step is given, so `tran 20p` forced 20 ps steps through the whole
500 ns period, although the circuit is quiet for most of it.

Fix: the benches give a print step of 1 ns and let the integrator shorten its step at the edges.
The measures interpolate crossing times, so they keep their resolution.

With a 1 ns print step the same development run took 104 s of wall time on one core and
13,929 time points, and its duties moved by 0.02% at most. The whole bench now
simulates 17.1 µs in one transient with its trim search, so it takes about 290 s at this rate,
against a budget of 90 s. That budget is not met yet. The pwm bench (11.6 µs with
its search) took about 5 minutes of wall time at tt (`signoff sim signoff/tauheat.toml pwm
--corner tt`, schematic).
