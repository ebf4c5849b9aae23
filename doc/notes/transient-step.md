# Whole-circuit transients ran at a fixed 20 ps step

The first whole-core run (6.1 µs at tt, fixed codes, no trim search) took 18 minutes of CPU and
stored 305,841 time points, one every 20 ps. ngspice takes the print step of `tran` as the largest
internal step when no maximum step is given, so `tran 20p` forced 20 ps steps through the whole
500 ns period, although the circuit is quiet for most of it.

Fix: the benches give a print step of 1 ns and let the integrator shorten its step at the edges.
The measures interpolate crossing times, so they keep their resolution. The CPU time of the same
run with the new step is recorded in the README once it has been measured.

With a 1 ns print step the same development run took 104 s of wall time on one core and
13,929 time points, and its duties moved by 0.02% at most. A whole bench simulates about
19.5 µs (three trim transients of 1.97 µs and 13.6 µs of its own), so it would take about 330 s
at this rate, against a budget of 90 s. That budget is not met yet.
