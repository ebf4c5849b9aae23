Design review table
===================

Each row is a finding of the design review of the plan, or a case from the second review of the
plan, with the state of the schematic built so far. Figures come from the schematic, in the
run that each row names, at tt unless a row says otherwise.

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
     - whole bench in run C5, with the reset held 10 periods and edge 28 missing. The first
       period after blank reads 20.56% at code 100, and the duty error is 1.04% with the second
       half of the doubled period and the period after it left out. Code 255 after the gap is
       not run.
   * - R2
     - Without vdd the level shifter keeps its last state and the heater stays on.
     - serious
     - A vhv-domain monitor of vdd in the level shifter holds the switch off while vdd is
       below 1.0 to 1.35 V. It is an inverter on a replica-biased rail with vdd as its input,
       so it trips within a few ns of vdd passing that point (doc/notes/vdd-monitor.md).
     - supply bench at ss_cold and ff_hot, vdd lost in 50 ns with the heater on: at most
       0.16 uA while vdd is below 0.7 V after the loss (row heater_off_fast_vdd_loss) and
       4.14 uA while vhv powers up (row heater_off_without_vdd), in run sup2 of the supply
       bench (schematic); output_supply block bench at the 11 crossing corners with falls of
       1 us, 200 ns and 50 ns (doc/crossings.rst)
   * - R3
     - The ramp load at code 0 is 7 to 12 units, so D(0) fills the duty allowance at code 0.
     - serious
     - The drawn array is simulated from its extraction, and the pulse starts at the onset of
       a replica ramp that follows D(0) (row D1).
     - pwm bench in run C5 (extracted array): duty at code 0 is 0.66 to 1.17% and at code 511
       99.00 to 99.48% over the four corners; every end step is 1.01 to 1.13 LSB. The drawn array
       has p of 10.1 to 12.9 units, and the onset now comes from a replica ramp (row D1)
   * - R4
     - CI over its time target.
     - serious
     - Trim search of three periods inside one transient; benches print at 1 ns and let the
       integrator step at the edges; the tester clock exists only around each arming. The
       accuracy that the crossing flag needs (reltol 1e-4) costs time. The delay line is now 15
       cells and is cleared in parallel, and the benches run fewer idle edges (row F4).
     - CI wall time in the README
   * - R5
     - The test counter loses pulses shorter than a tclk period.
     - serious
     - Toggle flip-flops on both heat_on edges ahead of the synchronisers, shift-out on
       saturation.
     - testmode bench at codes 0, 128, 384 and 511, two tclk phases, code 0 right after 511:
       count error 0.70 to 0.88 over the four corners in run C5, after the fix of row D3
   * - R6
     - done used as a level gives a spurious pulse when invert changes.
     - serious
     - The crossing is the first rising edge of done after the release, held in a flip-flop
       that settle clears. invert and blank are taken at the onset.
     - whole bench, codes 100/300 and 255/256: 20.49 to 20.57% at 100 and 58.28% at 300 in run C5, no
       spurious pulse
   * - m1
     - Overhead at code 256 above the first estimate.
     - minor
     - Switch of 400 um, budget 260 uW.
     - power bench: 266 uW in run C5, with the onset replica's comparator and source
   * - m2
     - Trim step residual 0.81% at the low end of the trim.
     - minor
     - None needed within the 1% limit.
     - pwm bench step_pct: 0.03 to 0.60% over the four corners in run C5
   * - m3
     - A constant p hides the code-dependent bottom-plate load.
     - minor
     - The model is to take each bit's on-minus-off weight.
     - model bench, not built yet (pending)
   * - m4
     - Comparator delay against its power share.
     - minor
     - Two stages at 10 uA each, the model to carry t_x against slope. A faster variant was
       tried and not adopted (doc/notes/comparator-delay.md).
     - comparator block bench at the 11 crossing corners (doc/crossings.rst): lag 3.5 to 7.3 ns
       behind a 1 mV/ns ramp against the architecture's 2 ns (pending), 16.9 to 38.5 uW; the
       model bench is not built yet (pending)
   * - m5
     - PMOS input pair out of range at a high threshold.
     - minor
     - pfet_01v8_lvt pair, threshold about 0.4 V at tt (0.385 V seen in the first run).
     - pwm bench in run C5: duty error 0.80% at ss_cold and 1.20% at ff_hot; ramp block bench
       at the crossings (doc/crossings.rst): vth 0.23 to 0.61 V
   * - m6
     - Level shifter weakest at sf, -20 C, 1.62 V and 5.5 V.
     - minor
     - Pull-downs 3 um against 0.42 um by 1 um loads.
     - output block bench at sf_cold and the other crossings (doc/crossings.rst): heater node
       on 0.026 to 0.035 V, delays 0.87 to 1.71 ns
   * - m7
     - Charge sharing onto the fresh reference costs 1 to 2% of gain.
     - minor
     - The trim absorbs it.
     - trim search in every bench: trim 17 to 19 over every bench and sample in run C5
   * - m8
     - Offset scales with c + p.
     - minor
     - The comparator stores its offset while the ramp is reset, and ramp_source hangs every
       source from one gate in strong inversion (doc/notes/mismatch-spread.md).
     - matching bench over 20 samples in run C5: current ratio sigma 0.60%, offset sigma 1.79 mV
       at 0.22 V; mismatch bench: duty sigma 0.096% at code 128, no trim on a rail
   * - S1
     - The settle pulse could discharge the capacitor that is about to serve if phase moves late.
     - serious
     - settle rises 2.5 ns after the clock at ff_hot and 3.0 to 3.4 ns at the other corners
       (model bench), and period_ref takes its current select at the fall of settle. The flow
       holds the logic's outputs to 2.0 ns after clk at its slow corner, clock tree included
       (doc/notes/logic-flow.md), and every transistor bench runs the logic at the routed
       maximum delay.
     - flow bench: outputs 0.478 to 1.864 ns after clk, setup slack 0.136 ns; whole bench at
       1.87 ns and whole_min at 0.47 ns: duty error 1.04% for both (preview sign-off run of
       commit 2e62bec); pwm at 1.87 ns at every corner
   * - S2
     - Both references held discharged during blank leave no threshold when blank ends.
     - serious
     - The references are held discharged only while rst_n is low. Phase, settle and the
       integrations run during the blanked periods.
     - whole bench, first period after blank: 20.49% at code 100 in run C5
   * - S3
     - End codes lost when D(0) − t_onset is shorter than what the output chain passes.
     - serious
     - Project rows end_steps_min and end_steps_max on the duty steps at codes 0 to 4 and
       507 to 511.
     - pwm bench: 1.01 to 1.13 LSB over the four corners in run C5
   * - F1
     - At ss_cold the pwm bench lost whole periods: done rose but the crossing flag never set,
       because the default reltol stepped over the flip-flop.
     - serious
     - reltol=1e-4 with KLU and xtrtol=3 for every run. done now has a clean edge: three
       inverters after the comparator's second stage, 0.15 ns rise at ss_cold in a block run.
     - every bench; doc/notes/simulation-accuracy.md compares the settings
   * - F2
     - Gain mismatch wider than the trim: four to five of 20 samples on a trim rail.
     - serious
     - One gate for every source of ramp_source in strong inversion, and a comparator that
       stores its offset during the ramp reset.
     - matching and mismatch benches in run C5 (row m8)
   * - F3
     - A pulse's tail counted in the next duty window at a change between the halves.
     - serious
     - Each pulse is measured between its own heater edges, with a known-answer test for a
       change from the lower to the upper half (tests/cases/duty_halves.sp).
     - make test; whole bench 1.04% in run C5
   * - F4
     - CI and the whole bench over their time budgets.
     - serious
     - The pulse former's line is cleared in parallel and ends at tap 15, and the benches run
       fewer idle periods and edges.
     - whole bench alone on one core at tt: 233 s (budget 240 s); CI wall time in the README
   * - F5
     - The clock period repeated in about ten places of the benches.
     - minor
     - Every window, stop time and search target follows the harness's period and first_edge.
     - pwm at a 1 us period, outside CI: trim 16, duty error 0.97%
   * - D1
     - With the drawn array p is 10 to 13 units, and a delay-line onset cannot follow D(0)
       across corners: duty at code 0 read 2.16 to 2.70%.
     - serious
     - The onset comes from a replica ramp: a copy of I_ref into one MIM unit, compared with
       vth by a second comparator, so it follows (C_onset/C_ref)·T like D(0).
     - pwm bench in run C5: duty at code 0 0.66 to 1.17%; doc/notes/replica-onset.md
   * - D2
     - Coupling between bottom-plate nets made the 63-to-64 step 1.91 LSB and the 0-to-1 step
       1.37 LSB on the first drawing.
     - serious
     - One bottom-plate net per column with its own switch slice, lower bits between bit-7
       columns, ramp strips along rows only.
     - cap_array sign-off: carry_step and worst_step rows, every measured step 0.92 to 1.12 LSB
   * - D3
     - The test counter read 0 when a gap shorter than a tester cycle followed an in-flight
       pulse (code 511 at ss_cold, 2.7 ns gap).
     - serious
     - Two edges in one cycle are read against the heater level, now the level after them
       (row D14).
     - testmode bench in run C5: count error 0.70 to 0.88; doc/notes/test-counter-gap.md
   * - D4
     - After power-up the shared source gate took about 4.8 us to settle at ss_cold.
     - minor
     - A diode of forty units and a start-up pull-down on the shared gate, so reset is held
       1 us after vdd (doc/notes/source-startup.md).
     - startup bench (row source_startup) at the four corners, 0.20 to 0.42 us outside CI; supply
       bench with the 1 us hold (row powerup_pulses)
   * - D5
     - The onset replica's comparator could start with an empty offset store and its output
       high. The onset then never had an edge, the replica was reset only by the 2 ns settle
       pulse, and lower-half codes lost their pulse for good. The pwm bench at ss_cold at
       reltol=1e-5 started in that state.
     - serious
     - The replica is held in reset through blank, like the main ramp
       (doc/notes/onset-store-power-up.md).
     - pwm at ss_cold at reltol=1e-5, outside CI; supply bench (row powerup_pulses)
   * - D6
     - The comparators stored their offsets through blank at the threshold of a short period
       (0.04 V), and the ramp resets dropped for 2 ns as blank fell ahead of settle. The first
       live pulse crossed 56 ns late at ss_cold_rc_low and was about a code short at tt.
     - serious
     - Three blank periods, so the store runs at the threshold of a whole integration, and the
       ramp resets take blank at the rise of settle (doc/notes/first-live-period.md). This changes
       the plan's two blank periods.
     - pwm bench, row first_live_pulse: 0.014 to 0.109 LSB at the four corners in run C9, and
       0.003 to 0.24 LSB at the eleven corners of doc/crossings.rst
   * - D7
     - The trim search stopped after a fixed three periods, so a first estimate more than one
       code off kept a code on the wrong side of T/2.
     - serious
     - The search steps one code at a time until two neighbours bracket T/2 and keeps the closer,
       within five periods or up to a rail, and says which. Every bench prints each search period.
     - tests/test_trim_search.py (known answer, estimates two codes off on either side, both rails,
       a count that runs out, no crossing); pwm at the eleven corners bracketed by its third period
   * - D8
     - The function rows were run at the crossings only as block benches, which cannot show a
       fault between blocks.
     - serious
     - The pwm bench runs at the seven crossings too (make crossings).
     - doc/crossings.rst: every row met at all eleven corners
   * - D9
     - A bench that set a code beyond the harness's last source got the last code without a word.
     - minor
     - The harness drives 40 codes, and a run that reaches past the last driven edge stops with an
       error (benches/driven_codes.inc).
     - tests/test_harness_benches.py
   * - D10
     - The run-time row compared times taken on two different days.
     - minor
     - The budgets are measured side by side in one run (README).
     - README, run-time table
   * - D11
     - The whole bench asserted rst_n after the heater was already off and held code 0, so a
       design that ignored reset passed.
     - serious
     - rst_n falls 0.3 T into a code 448 pulse with 448 held through the reset; the bench prints
       the turn-off time and the duty while reset is held (doc/notes/reset-and-vdd-first.md).
     - whole bench, rows reset_turn_off, reset_duty and blank_duty: 1.83 ns, 0% and 0% in run C9
   * - D12
     - The vdd-first case of the supply rows read 0 by construction, because vdd was above 0.7 V.
     - minor
     - The supply bench ramps vhv with vdd present and rst_n low, and a row holds that current.
     - supply bench, row heater_off_vdd_first: 2.29 and 2.88 uA at ss_cold and ff_hot in run C9
   * - D13
     - The heater edges kicked the sense node 0.6 to 0.8 V below vss, forward-biasing a drain at
       every edge, and put up to 2.7 V across thin gates at ff_hot.
     - serious
     - A native 5 V pass device with its gate on vdd limits the sense node to vdd, with a thin
       keeper above it. The keeper is 4 um long, because its current reaches the heater pin while
       heat crosses the threshold (doc/notes/sense-kick.md).
     - output block bench at the eleven corners: sense node within 0.032 V of the rails; supply
       bench, row heater_off_vdd_first
   * - D14
     - After a vdd-first power-up (rst_n released while vhv is still off, so heat_on is high
       and falls later) the test counter read the heater level inverted until the next reset.
       A code 0 pulse within one tester cycle read about 100 counts and a code 511 gap read 0.
     - serious
     - The level comes from its own two-flop synchroniser of heat_on, and two edges in one cycle
       are read against the level after them (note: Test counter after a vdd-first power-up).
     - logic bench (model): 0 failures and 0 unknown outputs after reset on commit 9150f0c,
       against 2 failures (100 and 0 counts) with the earlier counter; testmode bench with vhv
       ramped after the release (schematic with the extracted array): count error 0.716 at tt,
       0.715 at ss_cold and 0.901 at ff_hot, against 255 at ss_cold with the earlier counter
   * - D15
     - After a loss of vdd long enough for the comparators' stored offsets to leak away (16.4 ms
       at ff_hot), nothing read the pulses once vdd returned. The supply bench lost vdd for
       500 ns only, and rst_n followed vdd, so the logic left reset as soon as vdd was back.
     - serious
     - rst_n must follow vdd down and stay low while vdd is below its range and for 1 us after
       it is back in range. The supply bench loses vdd for 40 ms with the clock stopped, keeps
       rst_n low until 1 us after vdd is back, and holds the first four live periods at code 255
       to later ones (row vdd_back_pulses). No circuit change was needed
       (doc/notes/vdd-long-loss.md).
     - supply bench at ss_cold and ff_hot on commit c5d326c (schematic with the extracted
       array, routed logic delay): 0.026 and 0.024 LSB, with 43.8% and 0% of the stored hold
       voltage left at the end of the loss; hold_leak block bench: 16.4 ms at ff_hot, 5.6 s at
       tt, 143 s at ss_cold
