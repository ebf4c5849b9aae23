# Mismatch spread beyond the trim range

In the first full `signoff run signoff/tauheat.toml` (schematic, tt, 20 mismatch samples), the
duty at code 128 read 25.6 to 26.1% in most samples but 18.2%, 20.5%, 28.4% and 28.8% in four of
them. In sample 4 the code-255 crossing at mid trim came 333 ns after the onset tap instead of
250 ns, so the delay gain was 1.33, and the search stopped at trim 31, whose range ends at 1.25.
A spread of tens of percent cannot come from the comparator offset or the MIM units. The likely
cause is the small cascodes of ramp_source (0.5 um by 0.25 um on the reference and diode
branches). Their threshold mismatch moves the 0.3 V left across the unit sources, so a source
can leave saturation and change the I_ref to I_ramp ratio. This has not been simulated in
isolation yet. The row stays on the pending list with its figure.

Sample 12 gives no figure at all. Its code-255 crossing came 140 ns after the onset tap at mid
trim and 181 ns at trim 0, and at trim 1 in period 7 no crossing came. A lost crossing in one
period is the same symptom as at ss_cold (see the note on lost crossings at ss_cold), so both
are looked at together.
