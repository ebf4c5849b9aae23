# Coupling between bottom plates of the drawn array

## Failure

The first drawing of cap_array placed the units in concentric common-centroid rings and ran
each bit's bottom-plate tracks in metal2 under other bits' units to per-bit buses. On its
extraction (`signoff sim signoff/cap_array.toml steps` on commit 465ca15, extracted layout, tt),
the step from 63 to 64 was 1.91 LSB, and 31 to 32 was 1.53 to 1.71 LSB over tt, ss_cold and ff_hot. In the whole
circuit the steps from 0 to 1 and from 510 to 511 read 1.30 to 1.44 LSB, against 1.00 to
1.08 LSB for the next steps (pwm bench on commit 49b5a2f, tt, ss_cold and ff_hot).

The extracted netlist showed coupling between the bottom-plate nets of different bits. It
counts only while one of the two plates is grounded and the other floats, so each carry into
a bit is off by that bit's coupling to the higher bits, less that of all lower bits. Bit 0's bus
ran beside those of bits 1 and 2 (about 4 fF each), and bit 6 coupled 10.5 fF to bit 7 against
1.8 fF for bits 0 to 5 together.

## Fix

Each column of 16 units is now one bottom-plate net with its own switch slice right below it,
and plates are joined in metal3, so no plate wire runs beside another bit's. Every bit below 7
sits between bit-7 columns, and the ramp strips run along rows only. On the new extraction every
measured step is 0.92 to 1.12 LSB at the four corners (rows carry_step and worst_step of
signoff/cap_array.toml, SIGNOFF PASS in run C3 of the README), and the whole circuit's end steps
are 1.00 to 1.13 LSB in the same run.
