# Real-number model and its bench

## The model

model/tauheat_analog.sv computes each period from the delay equation of the architecture. At a
rising clock edge the ramps are released t_release later, and the threshold is what I_ref put on
a reference capacitor over the period before:

    vth = I_ref · T / C_ref
    C(c) = C_0 + Σ c_k · ΔC_k                      (c_k the bits of the array code)
    D(c) = t_release + C(c) · vth / I_ramp(trim) + lag(I_ramp / C(c))
    D_on = t_release + C_on · vth / I_on + lag(I_on / C_on)

D(c) is the main comparator's output edge and D_on the replica's. lag(s) is the comparator's
delay behind the ramp at slope s, read from a table and interpolated in log(s). A code below 256
turns the heater on at the onset and off at the crossing, and a code from 256 up turns it on at
the crossing of the inverted low bits c' and off at the next onset:

    W(c)  = D(c) + t_cross_fall + t_heat_off − (D_on + t_onset_rise + t_heat_on)
    W(c') = T + D_on + t_onset_fall + t_heat_off − (D(c') + t_cross_rise + t_heat_on)

The model runs with the logic as it is (model/tauheat_model.sv) and reports every period through
period_done, done_width_ns and done_duty_pct, and as a line with +model_trace. Its parameter file
holds one "name value" pair a line, and the model stops with $fatal on a file it cannot read or
a name that is missing. model/nominal.params holds the design values of the architecture for the
logic bench. They come from no simulation.

## Parameters

The model bench (`signoff sim signoff/tauheat.toml model`, scripts/model_bench.py) runs three
block decks at the corner and writes model.params into the run folder. Each value is checked
against a plausible range, and the bench stops with the parameter's name when one falls outside.

| parameters | deck | how it is measured |
| --- | --- | --- |
| i_ramp0_ua to i_ramp31_ua | source | operating point of ramp_source at each trim code, outputs at vth/2 |
| i_onset_ua | source | the same run, replica output at vth/2 |
| i_ref_ua, c_ref_ff | ramps | mean I_ref into period_ref over one window of T, and C_ref = I_ref · T / vth |
| c_zero_ff, c_bit0_ff to c_bit7_ff | ramps | C = I_ramp · t / vth at code 0 and each single bit, each bit's weight against code 0 |
| c_onset_ff | ramps | the same law on the replica, timed from the main ramp's release |
| lag_slope, lag | ramps | done less the ramp at vth, at the slopes of codes 0, 1, 2, 4 to 128 and 255 |
| t_settle_ns, t_release_ns | output | clock edge to settle and to the fall of ramp_rst |
| t_onset_rise_ns, t_cross_fall_ns | output | onset and done to pwm in a lower-half period |
| t_cross_rise_ns, t_onset_fall_ns | output | done and the next onset to pwm in an upper-half period |
| t_heat_on_ns, t_heat_off_ns | output | pwm to the heater node at vhv/2, through level_shifter and heater_switch with 750 ohm and 0.75 pF |

The ramps deck wires ramp_source, cap_array, period_ref, both comparators and onset_ramp as the
core does, with the pulse former's flag and reset cells. Its settle, phase and code pins come
from sources through kit buffers. Two settle pulses a period apart give the threshold, and phase
then stops, so the same capacitor holds it through ten short slots, one for each measured code,
with the trim at 16. Each slot is timed against the threshold held before its release, because
a comparator's reset kicks the threshold node for about a nanosecond. At ss_hot the code-1 ramp
crossed inside the onset comparator's kick and read 0.8 ns early, which made a bit weight and a
lag wrong together. The kicks still reach done, so they stay in the lag. The held threshold
falls by 1 to 2 mV a slot from these kicks, and each slot uses its own.

The ramps deck runs with a 0.5 ns maximum step, half the step of the whole-circuit benches. At
1 ns the code-8 crossing of an earlier form of the deck came 0.34 ns early at tt. The deck of
commit 5e1d43c at tt, rerun from its run folder with a 0.2 ns step, moved every capacitance by
0.2% or less (0.08 fF on bit 1, the largest in fF) and every lag by 0.05 ns or less.

## Comparison with the transistors

The bench then runs the model in Icarus over every code from 0 to 511, one a period after reset
and blank, at the trim code that the whole circuit found. dnl_lsb is the largest
|(W(c+1) − W(c)) / (T/512) − 1| over c from 0 to 510 except 255.

The whole circuit runs in one deck beside the block decks: the harness, its trim search on edges
6 to 10, then codes 192, 320, 448 and 64 on edges 11 to 14, with the logic co-simulated and
every block as transistors (the array from its extraction). agree_pct is the largest difference
between the model's duty and the transistors' at those four codes, in % of the period.

## Results

Each figure comes from `signoff sim signoff/tauheat.toml model --corner CORNER` on commit
5e1d43c, the model against the whole circuit with the array from its extraction and every other
block from its schematic.

| corner | vth (V) | trim | model − transistors at 64, 192, 320, 448 (% of T) | agree_pct | dnl_lsb | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.377 | 18 | −0.16, −0.20, +0.12, +0.15 | 0.197 | 0.468 | 191 |
| ss_cold | 0.232 | 17 | −0.12, −0.20, +0.16, +0.13 | 0.202 | 0.367 | 192 |
| ss_hot | 0.244 | 17 | −0.11, −0.18, +0.15, +0.14 | 0.179 | 0.348 | 156 |
| ff_hot | 0.600 | 19 | −0.15, −0.21, +0.10, +0.13 | 0.206 | 0.589 | 167 |

Commit ff2228f, which changes only how the bench reports a missing tool, gave the same
agree_pct and dnl_lsb at tt in 179 s.

At every corner the model puts the crossing 0.5 to 1 ns closer to the onset than the whole
circuit does, so its lower-half pulses are a little short and its upper-half pulses a little
long.

The run time is the user and system time of `/usr/bin/time signoff sim signoff/tauheat.toml
model --corner CORNER`, one corner at a time, with another job sharing the machine. Of that, the
ramps deck takes about 22 s and the output deck about 10 s (each run alone at tt), and the whole
circuit most of the rest.

At tt and at both slow corners the largest step of the model sits at the carries into bit 4 (15
to 16, 143 to 144 and so on). The weights of bits 0 to 3 come out a few percent above their share
of bit 7, so their sum falls short of bit 4 by about half a unit. At ff_hot the carry from 127
to 128 is the largest, at 0.59 LSB.

## Planted fault

tests/faults/array_bits_5_6_swapped.patch swaps the enables of bits 5 and 6 where the core
wires the array. The trim search runs code 255, which switches in every unit either way, and the
block runs see the array on its own, so only the comparison catches it. In a patched copy of
commit 5e1d43c at tt the bench read agree_pct = 6.38%, with the transistors at 7.26%, 32.07%,
56.10% and 80.53% against the model's 13.37%, 37.96%, 62.31% and 86.91%. It is the
array_bits_5_6_swapped entry of signoff/tauheat.toml. No `signoff run` of the whole
configuration was made with it.
