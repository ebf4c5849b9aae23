# Whole bench read the duty two periods late

After the onset replica was held in reset through blank, the whole bench at tt read a duty
error of 87.5%, with 20.5% and 58.3% in the two blank periods (20 and 21) and every later period
showing the pulse of the period two ahead. The waveforms were right: the heater stayed off
through blank and turned on at edge 22 with the pulse of code 100.

Cause: the duty measurement took the offset of every tap from the first onset after edge
first_period. The whole bench starts its table at edge 20, in blank. With the replica held in
reset there, the first onset came at edge 22, and its offset of two periods plus 10 ns
was applied to every period. The pwm, mismatch and power benches start after blank and were not
affected.

Fix: the offset is now taken from the clock edge just before the first onset, and an onset more
than a quarter period after its edge is an error. The measurement tests have a case with two
blank periods ahead of the first onset (tests/cases/duty_blank_onset.sp), which the old code
read wrongly. The whole bench at tt then read 1.043% with 0% in the blank periods
(`signoff sim signoff/tauheat.toml whole --corner tt`, schematic with the extracted array).
