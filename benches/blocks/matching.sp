* matching: ramp to reference current ratio and comparator offset of one mismatch sample

.param level=0.22
.csparam vdd_level={vdd}

* supplies
Vdd vdd 0 {vdd}

* ramp source at trim 16, the three outputs held at the typical threshold
Vtrim_low trim_low 0 0
Vtrim_high trim_high 0 {vdd}
Vramp ramp_out 0 0.4
Vref ref_out 0 0.4
Vonset onset_out 0 0.4
Xsource ramp_out ref_out onset_out trim_low trim_low trim_low trim_low trim_low trim_high ibias
+ ibias_onset vdd 0 ramp_source

* comparator on the source's own bias
* The offset is stored while ramp_rst is high, then the input creeps through the threshold at
* 0.1 mV/ns from 20 mV below it. The lag of a few ns adds well under 1 mV.
Vramp_rst ramp_rst_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Rramp_rst ramp_rst_src ramp_rst 50
Vinp inp 0 pwl(0 0 100n 0 110n {level - 0.02} 510n {level + 0.02})
Vinn inn 0 {level}
Xcomp inp inn out ibias vdd 0 ramp_rst comparator
Cout out 0 5f

.control
set num_threads=1

* current ratio, 100 at exactly I_ramp = 8 I_ref
op
let ratio_pct = 100 * i(Vramp) / i(Vref) / 8
let onset_ratio_pct = 100 * i(Vonset) / i(Vref)
echo "ratio_pct = $&ratio_pct"
echo "onset_ratio_pct = $&onset_ratio_pct"

* trip point at the lowest threshold
save v(out)
tran 0.2n 520n
let half = vdd_level / 2
meas tran trip_low when v(out)=$&half rise=1 from=110n
let offset_low_mv = ((trip_low - 110e-9) * 0.1e6 - 0.02) * 1e3
echo "offset_low_mv = $&offset_low_mv"

* and at the typical one
alterparam level=0.4
reset
tran 0.2n 520n
let half = vdd_level / 2
meas tran trip_mid when v(out)=$&half rise=1 from=110n
let offset_mid_mv = ((trip_mid - 110e-9) * 0.1e6 - 0.02) * 1e3
echo "offset_mid_mv = $&offset_mid_mv"
.endc
.end
