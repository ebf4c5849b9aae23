Block benches at the crossings
==============================

The sign-off corners are tt, ss_cold, ss_hot and ff_hot. Each block's shortest bench was also
run once, outside CI, at the crossings that the specification's ranges allow. The corners are
defined in ``benches/crossings/crossings.toml`` and the runs are ``signoff sim
benches/crossings/crossings.toml BENCH --corner LIST -j 1`` on the tree of the commit that adds
this page (cap_array from its extraction, every other block from its schematic). ``make
crossings`` repeats them.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - MOS
     - vdd (V)
     - vhv (V)
     - Temperature (C)
     - res, cap
   * - ff_hot_low
     - ff
     - 1.62
     - 4.5
     - 85
     - low
   * - sf_cold
     - sf
     - 1.62
     - 5.5
     - -20
     - nominal
   * - fs_cold
     - fs
     - 1.62
     - 5.5
     - -20
     - nominal
   * - sf_hot
     - sf
     - 1.98
     - 4.5
     - 85
     - nominal
   * - fs_hot
     - fs
     - 1.98
     - 4.5
     - 85
     - nominal
   * - ss_cold_rc_low
     - ss
     - 1.62
     - 5.5
     - -20
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 5.5
     - 85
     - high

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Bench (block)
     - Range over the seven crossings and the four sign-off corners
     - Verdict
   * - pulse (pulse_former)
     - settle starts 2.51 to 5.26 ns after the clock and lasts 1.94 to 4.12 ns (both widest
       at sf_cold); pulse edges follow their triggers within 0.34 to 0.90 ns; no extra settle
       or pwm pulse at any corner, the falling clock edge included
     - works everywhere
   * - reset (cap_array, period_ref)
     - ramp reset 2.54 to 4.74 ns, reference discharge from 0.7 V to 0.2 mV 1.45 to 3.56 ns
       (slowest at ss_hot)
     - works; at ss_hot the discharge outlasts the 2.27 ns settle pulse, which leaves about
       0.6% of vth on the fresh reference every period. It is the same every period, so the trim
       absorbs it (pwm at ss_hot meets every row).
   * - source (ramp_source)
     - I_ramp at trim 16 5.76 to 10.51 uA, I_ramp/I_ref 7.93 to 8.06, trim steps 0.86 to 1.60%
       of the current, monotonic at every corner
     - works; the compliance figure spans outputs from 0 to 0.9 V, beyond the ramp's own range
       (0 to vth + 0.15 V), and reads 0.7 to 98.6%. It is not a row, and the ramp's linearity
       is judged by the pwm bench at the sign-off corners.
   * - startup (ramp_source)
     - I_ramp and I_ref within 1% of their final values 0.18 to 0.54 us after vdd reaches 90%
       (0.20 us at ss_cold), start-up pull-down in operation at most 0.0005% of I_ref
     - works everywhere, after the start-up pull-down and the four-times diode described below
   * - comparator
     - power 16.9 to 38.5 uW; static offset after the store -4.8 to -0.4 mV; lag behind a
       1 mV/ns ramp 3.5 to 7.3 ns (longest at ss_cold_rc_low), 1.6 to 3.4 ns of delay at
       50 mV/ns; done holds up to 0.15 V above vth
     - works everywhere; the lag misses the architecture's 2 ns at every corner (signoff/pending,
       doc/notes/comparator-delay.md). The bench now releases its ramps after a whole offset
       store on a held threshold, and separates the lag from the static offset.
   * - ramp (ramp_source, cap_array, period_ref)
     - vth 0.23 to 0.61 V, within 0.13% from one period to the next
     - works everywhere
   * - output (level_shifter, heater_switch)
     - heater node on 0.026 to 0.035 V, R_on 3.6 to 5.5 ohm, delays 0.87 to 1.71 ns; the sense
       node stays within 0.032 V above vdd and never goes below vss, and the inverters after it
       within 0.17 V of the rails
     - works everywhere, sf_cold included; before the native pass device the sense node went
       0.13 to 0.32 V above vdd and 0.63 to 0.81 V below vss (doc/notes/sense-kick.md)
   * - output_supply (level_shifter, heater_switch)
     - heater off at vdd 0.96 to 1.22 V for a 1 us fall and 0.77 to 1.11 V for a 50 ns fall;
       at most 0.47 uA while vdd is below 0.7 V after falls of 1 us, 200 ns and 50 ns (fs_hot,
       50 ns), 3.0 to 3.9 uA while vhv powers up with vdd absent, late or first; level shifter
       delays 0.31 to 0.76 ns, rise and fall within 0.28 ns
     - works everywhere, after the vdd monitor was rebuilt on a replica-biased rail
       (doc/notes/vdd-monitor.md, runs c1 and c2 there); the previous monitor missed the
       200 ns and 50 ns falls at every corner

The whole circuit at the crossings
----------------------------------

A fault between blocks shows in no block bench, so the pwm bench, which carries the function rows,
ran at the seven crossings and the four sign-off corners as well (``signoff sim
benches/crossings/crossings.toml pwm --corner LIST -j 8`` on commit 5669f20, schematic with the
extracted array). Each run searched its own trim. Every row is met at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim
     - Duty error (%)
     - Code 0 (%)
     - Code 511 (%)
     - Step 255 to 256 (%)
     - End steps (LSB)
     - First pulse (LSB)
   * - tt
     - 18
     - 1.03
     - 0.89
     - 99.26
     - 0.11
     - 1.02 to 1.10
     - 0.003
   * - ss_cold
     - 17
     - 0.98
     - 0.69
     - 99.45
     - 0.64
     - 1.05 to 1.14
     - 0.034
   * - ss_hot
     - 17
     - 0.91
     - 0.67
     - 99.44
     - 0.33
     - 1.04 to 1.13
     - 0.105
   * - ff_hot
     - 19
     - 1.20
     - 1.17
     - 99.00
     - 0.04
     - 1.00 to 1.10
     - 0.037
   * - ff_hot_low
     - 19
     - 1.34
     - 1.20
     - 98.94
     - 0.58
     - 1.00 to 1.12
     - 0.013
   * - sf_cold
     - 19
     - 0.96
     - 0.83
     - 99.32
     - 0.51
     - 1.03 to 1.15
     - 0.026
   * - fs_cold
     - 19
     - 1.00
     - 0.93
     - 99.23
     - 0.58
     - 1.01 to 1.12
     - 0.117
   * - sf_hot
     - 18
     - 0.88
     - 0.82
     - 99.32
     - 0.47
     - 1.01 to 1.10
     - 0.032
   * - fs_hot
     - 18
     - 1.00
     - 0.91
     - 99.22
     - 0.01
     - 1.01 to 1.09
     - 0.017
   * - ss_cold_rc_low
     - 20
     - 1.31
     - 1.16
     - 98.97
     - 0.00
     - 1.02 to 1.19
     - 0.239
   * - ff_hot_rc_high
     - 17
     - 0.84
     - 0.66
     - 99.51
     - 0.09
     - 1.02 to 1.12
     - 0.050

The limits are 2% for the duty error and code 0, 98% for code 511, 1% for the step, 0.5 to
1.5 LSB for the end steps and 1 LSB for the first pulse. Before the repair of the first live
period the same bench missed the step at ss_cold_rc_low (10.8%), sf_cold (1.83%) and fs_cold
(2.96%) (doc/notes/first-live-period.md).

With the routed logic delay
---------------------------

The runs above used a fixed logic output delay of 1.5 ns. Once the benches took the routed maximum
of 1.87 ns (benches/logic_delays.spice), the pwm bench ran again at the seven crossings
(``signoff sim benches/crossings/crossings.toml pwm --corner LIST -j 7`` on commit 82c1f5f,
schematic with the extracted array). Every row is still met. The largest move is the first pulse
at ss_cold_rc_low, from 0.239 to 0.280 LSB, and its heater waveforms at codes 0, 256 and 511 are
clean. The four sign-off corners at 1.87 ns are in run C14 of the README.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim
     - Duty error (%)
     - Code 0 (%)
     - Code 511 (%)
     - Step 255 to 256 (%)
     - End steps (LSB)
     - First pulse (LSB)
   * - ff_hot_low
     - 19
     - 1.34
     - 1.20
     - 98.94
     - 0.58
     - 1.00 to 1.12
     - 0.013
   * - sf_cold
     - 19
     - 0.96
     - 0.83
     - 99.32
     - 0.51
     - 1.03 to 1.14
     - 0.037
   * - fs_cold
     - 19
     - 1.00
     - 0.93
     - 99.22
     - 0.58
     - 1.02 to 1.12
     - 0.109
   * - sf_hot
     - 18
     - 0.88
     - 0.83
     - 99.32
     - 0.47
     - 1.01 to 1.09
     - 0.019
   * - fs_hot
     - 18
     - 1.00
     - 0.91
     - 99.22
     - 0.01
     - 1.01 to 1.10
     - 0.000
   * - ss_cold_rc_low
     - 20
     - 1.31
     - 1.16
     - 98.97
     - 0.00
     - 1.01 to 1.18
     - 0.280
   * - ff_hot_rc_high
     - 17
     - 0.84
     - 0.66
     - 99.51
     - 0.11
     - 1.03 to 1.10
     - 0.045

The model and the test counter at the crossings
-----------------------------------------------

The model bench and the testmode bench, which carry the model's rows and the count row, ran at
the seven crossings too (``signoff sim benches/crossings/crossings.toml model --corner LIST -j 4``
and the same for testmode with ``-j 3``), on the sources of commit b307d71 with these two
benches added to the crossings configuration, the array from its extraction and every other
block from its schematic. The model bench takes its parameters from its own block runs at each
corner and searches its own trim. The testmode bench starts every run with vhv ramped up after
the release of rst_n, and its first arming falls on the first live period after blank.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim
     - Model against transistors (% of T)
     - Model DNL (LSB)
     - Count error
   * - ff_hot_low
     - 19
     - 0.30
     - 0.59
     - 0.33
   * - sf_cold
     - 19
     - 0.29
     - 0.49
     - 0.57
   * - fs_cold
     - 19
     - 0.28
     - 0.48
     - 0.44
   * - sf_hot
     - 18
     - 0.14
     - 0.48
     - 0.58
   * - fs_hot
     - 18
     - 0.24
     - 0.47
     - 0.71
   * - ss_cold_rc_low
     - 20
     - 0.55
     - 0.57
     - 0.83
   * - ff_hot_rc_high
     - 17
     - 0.12
     - 0.41
     - 0.80

The limits are 1% of the period for the agreement, 1 LSB for the DNL and 2 counts for the count.
Every row is met. The agreement is widest at ss_cold_rc_low, which also has the longest replica
lag of the seven (3.5 ns against 1.6 to 2.5 ns), a link that these runs do not show to be the cause.

Power-up of the ramp source
---------------------------

The shared gate of the ramp and reference sources carries about 1300 um2 of gate. Before the
fix, the diode alone pulled it down from vdd after power-up, and I_ramp reached 90% of its
final value 4.8 us after vdd at ss_cold. ramp_source now has a diode of forty units and a
start-up pull-down that acts only while the gate sits well above its working level
(doc/notes/source-startup.md). The startup bench above, on the commit that adds the pull-down,
gives 0.18 to 0.54 us over the eleven corners, and the project's row source_startup holds it at
1 us or less at the four sign-off corners in CI. Reset must therefore be held for 1 us after vdd
reaches 90%, and the supply bench does exactly that.
