# Lost crossings at ss_cold

In the first full `signoff run signoff/tauheat.toml` (schematic), the pwm bench at ss_cold found
trim 17 and gave the right duty at codes 0 to 3, 255, 256 and 507 to 511. At codes 4, 64 and 192
the heater stayed on for the whole period (495 ns), and at codes 320 and 448 it came on for only
5 ns. In each of those periods the pulse former saw no crossing. The failures follow the
periods (edges 12 to 14, 17 and 18), not the array codes, because code 507 uses the same array
code as code 4 and came out right. pwm.duty_error_pct reads 86.6% there.

The cause has not been found yet. The first things to look at are whether done is still high
when settle clears the crossing flag at ss_cold, so that no rising edge follows, and the
comparator's recovery from the ramp reset at the low ss_cold threshold (about 0.22 V). The row
stays on the pending list with this figure.
