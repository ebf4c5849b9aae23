# The trim search lost the logic after a reset

The first trim search ran three transients, with `alterparam trim` and `reset` between them. The
first transient measured its crossing, but the second and third found none. ngspice printed
"This VVP simulation has already run and can not be reused": the Icarus side of d_cosim cannot
be restarted, so after `reset` the logic outputs stayed low, blank never fell and the ramp stayed
in reset. The search also measured period 4, which is still blank after a reset at 10 ns.

Fix: the search now runs inside the bench's own transient. Edges 5, 6 and 7 take code 255, and
the transient stops 100 ns ahead of edges 6, 7 and 8. At each stop the control block measures
the period just run and sets the trim pins with `alter` before it resumes. The bench's own codes
start at edge 8. The whole bench asserts the reset again after the search and holds it for
10 periods. The testmode bench moves its tester clock by 2.5 ns halfway through, in place of
a second transient.

The search has since moved to edges 6 to 10 and brackets its target. doc/notes/first-live-period.md
gives the present schedule.
