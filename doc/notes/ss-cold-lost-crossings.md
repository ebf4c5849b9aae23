# Lost crossings at ss_cold

In the first full `signoff run signoff/tauheat.toml` (run S1 on commit 6e09fae, default
tolerances, schematic), the pwm bench at ss_cold found trim 17 and gave the right duty at
codes 0 to 3, 255, 256 and 507 to 511. At codes 4, 64 and 192 the heater stayed on for the
whole period (495 ns), and at codes 320 and 448 it came on for only 5 ns. In each of those
periods the pulse former saw no crossing. The failures follow the periods (edges 12 to 14,
17 and 18), not the array codes, because code 507 uses the same array code as code 4 and
came out right. pwm.duty_error_pct read 86.6% there.

Cause: the transient, not the circuit. done rose about 11 ns after the ramp release in period
12, but the crossing flag (the dfrtp clocked by done) never set, so ramp_rst never came and
the ramp ran into its clamp. The same deck at reltol=1e-4 (`signoff sim signoff/tauheat.toml
pwm --corner ss_cold` on the schematic, from a clone of commit ee89c08) sets the flag in
every period and gives a duty error of 1.26% with end steps of 0.93 to 1.06 LSB. At ss_cold
done pauses for about 1 ns near 0.25 V on its way up, because out2 of the comparator falls
over about 3 ns, and at the default reltol the integrator stepped over the flop's internal
transition during that slow edge.

Fix: every run now uses reltol=1e-4 with the KLU solver and `set xtrtol=3` (the `[spice]`
table of signoff/tauheat.toml). The note on simulation accuracy compares the settings. The
slow edge of done itself is still there and is a comparator matter for the corner work.
