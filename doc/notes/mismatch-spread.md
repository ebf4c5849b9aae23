# Mismatch spread beyond the trim range

In the first full `signoff run signoff/tauheat.toml` (run S1 on commit 6e09fae, default
tolerances, schematic, tt, 20 mismatch samples), the duty at code 128 read 25.6 to 26.1%
in most samples but 18.2%, 20.5%, 28.4% and 28.8% in four of them, and sample 12 lost a
crossing in the trim search. The lost crossing was the integration accuracy (see the note
on lost crossings at ss_cold). At the new settings (run C1 of the README, schematic) every
sample gives a figure, and the sigma is 2.29% of the period. Five samples end on a trim rail:
4, 7 and 20 at trim 31 and 12 and 13 at trim 0, with 18.2 to 28.8%.

Cause: mostly the comparator's offset. We reran the decks of samples 4, 11 and 12 from a
sign-off run at the new settings, which gave the same figures as run C1, with the ramp node,
the threshold and done written out (schematic). In sample 12 done rose with the ramp at 0.2225
V against a threshold of 0.3946 V, so the ramp delay came out at 0.56 of its nominal gain,
and no trim code can stretch it back. Sample 4 crossed at 0.530 V against 0.386 V (1.37)
and sample 11, which trims well, at 0.393 V against 0.413 V. The comparator schematic
alone, in a DC sweep with the threshold input at 0.4 V and a 5 uA bias (plain ngspice,
outside signoff), showed an offset sigma of 70 mV over seeds 1 to 20 (-122 to +125 mV),
which is about 18% of the threshold. The offset acts as a gain error, because the ramp
starts from 0 V, and the trim covers only 0.8 to 1.2.

The ramp to reference current ratio of ramp_source adds to it. In a DC operating point of
the ramp_source schematic alone (plain ngspice) at trim 16 with both outputs held at 0.4 V,
I_ramp/I_ref has a sigma of 7.55% over the same seeds (0.86 to 1.19 of the mean). Its draws
do not line up with the rail samples, so it is the smaller part.

The seed of a standalone deck does not reproduce the draw of the same sample in the whole core,
because the mismatch draws follow the order of the instances, so only the spreads compare.
## Fix

ramp_source now hangs every source (diode, I_ref, the onset copy, the ramp units and the trim
units) from one gate, each unit W=1 L=8 in moderate to strong inversion, and steers unused trim
units into a dump cascode instead of switching them off. The comparator stores its offset
while ramp_rst is high: the ramp-side gate is parked on vth and a hold device takes the current
that cancels the offset of the pair and the mirror. Over 20 samples at tt the matching bench
gives a current-ratio sigma of 0.62% and an offset sigma of 1.21 mV at 0.22 V and 1.19 mV at
0.4 V (rows ramp_ratio_sigma, offset_low_sigma and offset_mid_sigma). The mismatch bench then
found trim codes 16 to 20 with no sample on a rail, and a duty sigma at code 128 of 0.086%
(`signoff sim signoff/tauheat.toml mismatch --corner tt` on commit 3a5e0da, schematic with the
extracted array). The README names the sign-off run of the final figure.
