Design review table
===================

Each row is a finding of the design review of the plan, or a case from the second review of the
plan, with the state of the schematic built so far. Figures come from the schematic, in the
sign-off run that the README's results table names, at tt unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - R1
     - A reference capacitor left charged by a long reset, a stopped clock or a missing edge
       never crosses again, and the duty swings between 0 and 100%.
     - serious
     - Each reference capacitor is discharged by the settle pulse at the start of its own
       integration, after it has left the mux, and the ramp is reset at every edge.
     - whole bench (reset held 10 periods, edge 31 missing): the first period after blank reads
       20.42% at code 100 and the periods after the missing edge are right again; duty error
       0.98%
   * - R2
     - Without vdd the level shifter keeps its last state and the heater stays on.
     - serious
     - A vhv-domain monitor of vdd in the level shifter holds the switch off below about 1 V.
     - supply bench, not built yet (pending)
   * - R3
     - The ramp load at code 0 is 7 to 12 units, so D(0) fills the duty allowance at code 0.
     - serious
     - Bottom-plate and wire loads are estimated in cap_array, and the pulse starts at the
       onset tap, about 4 ns after the ramp release.
     - pwm bench: duty at code 0 is 1.14 to 1.47% and at code 511 98.70 to 99.03% over the four
       corners; every end step is 0.92 to 1.07 LSB
   * - R4
     - CI over its time target.
     - serious
     - Trim search of three periods inside one transient; benches print at 1 ns and let the
       integrator step at the edges; the tester clock exists only around each arming. The
       accuracy that the crossing flag needs (reltol 1e-4) costs time, and the whole bench
       takes 346 s alone on one core, over its budget of 240 s (pending).
     - CI wall time in the README
   * - R5
     - The test counter loses pulses shorter than a tclk period.
     - serious
     - Toggle flip-flops on both heat_on edges ahead of the synchronisers, shift-out on
       saturation.
     - testmode bench at codes 0, 128, 384 and 511, two tclk phases, code 0 right after 511:
       count error 0.73 to 0.84 over the four corners
   * - R6
     - done used as a level gives a spurious pulse when invert changes.
     - serious
     - The crossing is the first rising edge of done after the release, held in a flip-flop
       that settle clears. invert and blank are taken at the onset tap.
     - whole bench, codes 100/300 and 255/256: 20.42 to 20.51% at 100 and 58.37% at 300, no
       spurious pulse
   * - m1
     - Overhead at code 256 above the first estimate.
     - minor
     - Switch of 400 um, budget 260 uW.
     - power bench: 235 uW
   * - m2
     - Trim step residual 0.81% at the low end of the trim.
     - minor
     - None needed within the 1% limit.
     - pwm bench step_pct: 0.01 to 0.53% over the four corners
   * - m3
     - A constant p hides the code-dependent bottom-plate load.
     - minor
     - The model is to take each bit's on-minus-off weight.
     - model bench, not built yet (pending)
   * - m4
     - Comparator delay against its power share.
     - minor
     - Two stages at 10 uA each, the model to carry t_x against slope.
     - model bench, not built yet (pending)
   * - m5
     - PMOS input pair out of range at a high threshold.
     - minor
     - pfet_01v8_lvt pair, threshold about 0.4 V at tt (0.385 V seen in the first run).
     - pwm bench: threshold 0.24 V at ss_cold and duty error 1.26%, 1.18% at ff_hot
   * - m6
     - Level shifter weakest at sf, -20 C, 1.62 V and 5.5 V.
     - minor
     - Pull-downs 3 um against 0.42 um by 1 um loads.
     - block run at sf, not run yet
   * - m7
     - Charge sharing onto the fresh reference costs 1 to 2% of gain.
     - minor
     - The trim absorbs it.
     - trim search in every bench: trim 15 at tt, 17 at ss_cold
   * - m8
     - Offset scales with c + p.
     - minor
     - The per-sample trim removes it only within its range of 0.8 to 1.2. The comparator's
       offset sigma is 70 mV in a DC run of the comparator alone, about 18% of the threshold,
       so the input pair and mirror must grow (pending).
     - mismatch bench: sigma 2.29% over 20 samples, five of them on a trim rail (pending)
   * - S1
     - The settle pulse could discharge the capacitor that is about to serve if phase moves late.
     - serious
     - settle rises about 3.5 ns after the clock, after the 1.5 ns output delay of the logic
       in the benches, and period_ref takes its current select at the fall of settle. Routed
       minimum and maximum logic delays are not used yet.
     - whole bench; routed delays not built yet (pending)
   * - S2
     - Both references held discharged during blank leave no threshold when blank ends.
     - serious
     - The references are held discharged only while rst_n is low. Phase, settle and the
       integrations run during the blanked periods.
     - whole bench, first period after blank: 20.42% at code 100
   * - S3
     - End codes lost when D(0) − t_onset is shorter than what the output chain passes.
     - serious
     - Project rows end_steps_min and end_steps_max on the duty steps at codes 0 to 4 and
       507 to 511.
     - pwm bench: 0.92 to 1.07 LSB over the four corners
