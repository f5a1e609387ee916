Design review
=============

The plan was reviewed before design by readers who had no part in it. They worked
concrete cases through it by hand and ran no simulations. A second reading of the
plan added the last two rows. Each finding below names the fix that the design
carries and the bench that shows it. The figures of those benches are in the
README's results table.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The injector M3 of the stack is unbounded with OUT1 high, so the stack
       draws several microamps in one decided state.
     - serious
     - A PBIAS source in series bounds M3, and GOOD is the OUT1-low state.
     - supply bench (idle_ua, bad_ua, test_ua) at every corner
   * - An unfolded PMOS sense pair cannot lift M3's gate near VDD, so the
       dc-control loop rails.
     - serious
     - The sense amplifier is folded to VDD, and Cf sits at its output.
     - loop bench, which prints M3's gate, MID, M3's current, the crossover
       and the phase margin at every corner
   * - rsil cannot place a zero on the MID pole without millimetres of
       resistor.
     - serious
     - The margin comes from Cf alone, with the crossover at most a quarter of
       the MID pole. A short rsil stays in series with Cf.
     - loop bench at every corner, and the Cf sweep (``make cf-sweep``)
   * - Charge on the delay capacitor survives a fast power cycle or a
       power-down in test mode.
     - serious
     - BIAS_OK holds NRST low and empties the capacitor whatever TEST_EN says.
     - cycle bench (both ramps), testdown bench (test mode held through the
       collapse)
   * - The noise and loop benches have no defined operating point at the trip,
       because the hysteresis loop makes it bistable.
     - serious
     - The bench holds the hysteresis input at GOOD and finds the balance with
       a DC sweep of the rail in 10 uV steps. It fails when OUT2 never
       crosses mid-rail.
     - noise and loop benches
   * - Gain peaking of the rail-to-OUT2 response inside 10 Hz to 1 MHz counts
       as noise.
     - serious
     - The pole at OUT1 is placed so that the pair has rolled off by more than
       the stack's boost before the loop's crossover.
     - noise bench (gain_peak_db)
   * - Leaving test mode with FORCE below the trip resets the chip.
     - minor
     - The tester procedure returns FORCE to 1.2 V and waits for TOUT = 1
       before the exit key. The logic is not built yet.
     - tester procedure run with the logic (not built yet)
   * - Blank fuses select code 0, whose rising trip comes near the tester's
       1.2 V supply.
     - minor
     - TRIM = TRIM_FUSE xor 100 in the logic. The logic is not built yet, so
       the benches drive TRIM = 100.
     - logic bench (not built yet)
   * - A starved threshold inverter sets the delay threshold at its own gate
       voltage, and the delay falls to about 14 us.
     - minor
     - The threshold inverter is a plain CMOS inverter whose threshold tracks
       VDD/2.
     - cycle and slowramp benches at every corner
   * - Three mux gates in series put up to 0.9 Mohm in series with the pair's
       gate.
     - minor
     - A 3-to-8 decoder and one transmission gate a tap.
     - noise bench at slow_cold
   * - The resistor mismatch library puts every resistor one sigma high, which
       shifts a ratio of unequal units.
     - minor
     - The divider is built from equal rhigh units.
     - trip bench over ten mismatch samples
   * - FORCE carries the divider current, so a 10 kohm tester source drops
       4.5 mV.
     - minor
     - The tester senses the pin.
     - tester bench, which reads the pin
   * - A plain load gives the stack a boost of only about 4.
     - minor
     - The stack's AC response with the loop closed and with M3's gate held is
       run and recorded, and the load is chosen from it.
     - ``make stack-ac``
   * - Between about 0.45 and 0.6 V the stack cannot read BAD while the bias
       still runs, so a deep brown-out gives no reset.
     - serious
     - BIAS_OK also needs a replica of the stack's input branch, gates at VDD,
       to sink 1.5 times the stack's load current. Twice the load current made
       BIAS_OK rise after the rising trip at fast_hot.
     - brownout bench (rail held at 1.0 to 0.4 V, entered from the full rail)
       at every corner
   * - The release delay comes near 80 us at slow_cold with a 1.32 V rail.
     - serious
     - The delay capacitor is 1.6 pF instead of 2.2 pF, so the release at
       slow_cold and 1.32 V comes near 60 us and at fast_hot and 1.2 V near
       27 us.
     - cycle bench at 1.2 and 1.32 V at every corner (row release_rail_span)

Trim scheme
-----------

The trim reach of the first divider was lopsided: code 4 had four codes above it and
three below, so a part with an untrimmed trip above about 1.116 V could not be brought
within 1.080 V +/- 12 mV. The new scheme was reviewed before it was built by one reader
who had no part in it and who was given only the specification, the plan and the
proposal. The reader worked the cases by the resistor ratios and ran no simulations.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - At code 0 a part whose untrimmed trip is 1.12 V rises at about 1.216 V,
       above the tester's 1.2 V supply. A sweep that starts at 1.2 V finds the
       part still BAD and measures no falling trip.
     - serious
     - The trim search brings the rail to 1.32 V, the top of the regulated
       rail, before each code's falling ramp. The tester procedure, which is
       not built yet, must measure code 4 first and choose among the
       neighbouring codes, and must return FORCE above the rising trip before
       a code is changed.
     - trim bench (trip_fall_trimmed); tester procedure run (not built yet)
   * - The proposal's 180 units with code 4 at 100 leave +7.4 mV at an
       untrimmed trip of 1.12 V, over the stretch's 8 mV once the other after-trim
       terms are added.
     - minor
     - 171 units of about 14.0 kohm, code 4 at 95 units, taps at 91 to 98 and a
       7-unit hysteresis segment. The worst residual by the ratios is 5.9 mV
       over the whole 1.04 to 1.12 V window.
     - trim reach test in tests/test_trim.py; trim bench
   * - The proposal's code table had code 5 at 1.0680 V (it is 1.0693 V) and
       called the step a uniform 10.8 mV.
     - minor
     - The step is given as a range, 10.8 to 12.3 mV of trip by the ratios.
     - trim reach test
   * - Code 7 leaves less overdrive on the 1.2 to 1.0 V step, and the assert
       delay is judged at code 4 only.
     - minor
     - A row of the project's own configuration runs the power cycle at code 7
       at every corner.
     - cycle bench at code 7 (row assert_code7)
   * - A measurement that computes its expected trips from the divider's unit
       counts would move with a wrong tap and hide it.
     - minor
     - The trim figures come from the waveforms only. The unit counts, read
       from the divider's netlist, place each code's ramp window, choose which
       codes lie within one step of the target once mid code is measured,
       and feed the reach test.
     - trim bench, tests/test_trim.py

Review of the first transistor design
-------------------------------------

These findings came from reading the netlists and running the benches on a clean
clone and at crossings outside the three corners.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Runs stop with "Timestep too small" at the Schmitt trigger's decision
       edge (three trim samples, the tester bench at tt, the trip bench at
       code 0 at slow_cold).
     - serious
     - trtol=1 in the [spice] options, which tightens the step control.
     - every row of the sign-off run; trip_fall_trimmed and tester_match
   * - The dc-control loop keeps 62.2 deg at fast_hot and falls below 60 deg
       at crossings, and it limit-cycles in the GOOD state far from the trip.
     - serious
     - A tie from MID to the replica level, a quarter-unit sense tail and a
       smaller Cf. The stack is one flat cell with a LOOP and GATE3 port pair
       for the loop break. On the drawn stack the tie is 5u wide, which holds
       71 deg at ff, -20 C with wcs passives.
     - dcc_phase_margin, dcc_phase_margin_ranges, stack_settle on the drawn
       stack; stack_phase_margin (65 deg at least) in signoff/core.toml;
       ``make crossings`` on the schematics.
   * - ``make check`` stops on a distribution's python3, which refuses pip.
     - minor
     - Python packages go into build/venv, and .ci/run installs python3-venv.
     - .ci/run on a clean clone
   * - The pair draws 0.52 uA against its 0.5 uA budget.
     - minor
     - 0.03 uA of the bias's share moves to the pair in the README's budget
       table. The supply bench prints each block's current.
     - supply bench (each block's current at tt)
   * - The power-cycle plot shows only VDD and NRST, under its legend.
     - minor
     - A second panel with the timing capacitor and BIAS_OK, BAD in the first,
       legends outside the traces.
     - ``make cycle``
   * - The trim reach is lopsided, so a part above about 1.116 V untrimmed has
       no code within 1.080 V +/- 12 mV.
     - serious
     - The divider of the trim scheme above.
     - tests/test_trim.py (reach by the ratios), trip_fall_trimmed
   * - Hysteresis is judged at code 4 only, and code 0 gave 57.2 mV at
       slow_cold.
     - minor
     - A 7-unit hysteresis segment in the new divider.
     - hysteresis_code0, hysteresis_code7
   * - The release is counted from BAD's edge, which hides about 4 us of the
       comparator's lag at power-up.
     - serious
     - The release counts from the rail's crossing of the rising trip point,
       measured in the same run.
     - release_ramp_10u, release_ramp_1m, release_rail_span;
       tests/test_cycle.py
   * - At ss, 85 C, 1.2 V with bcs passives BAD reads GOOD from a 0.51 V to a
       0.944 V rail on the 10 us ramp, about 40 mV below BIAS_OK's rise.
     - minor
     - A row holds the margin between BIAS_OK's rise and the top of any early
       GOOD band at 20 mV at least.
     - early_good_margin; cycle bench at ss_hot_bcs in ``make crossings``

Review of the signed-off monitor before the macro
-------------------------------------------------

These findings came from running the project on a clean clone as a new user
would and from reading the benches.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - ``make cycle``, the README's first command, stops on a clean clone
     because no layout, OSDI model or cosimulation image has been built.
     - serious
     - Every make target that runs signoff builds what its configuration
       names first, and .ci/run runs ``make cycle`` before ``make check``.
     - .ci/run on a clean clone
   * - The supply bench copies the top's wiring to put an ammeter on each
       block, so a change of the top must be copied by hand and the drawn
       macro is not what is measured.
     - minor
     - The supply bench reads the top and the core as they are, places their
       blocks at the deck's top level, where ngspice's ``.probe`` can reach
       them (it ignores nested instances), and reads each block's current at
       its supply terminal. It prints the table at the three corners.
     - supply bench (stack_budget at every corner); tests/test_supply.py
   * - The stack draws 417 nA while BAD at fast_hot against its 0.4 uA
       budget.
     - minor
     - 0.03 uA of the 0.2 uA for the Schmitt trigger and the delay moves to
       the stack, whose share becomes 0.43 uA. The Schmitt trigger and the
       delay draw 124 nA together while BAD at fast_hot.
     - stack_budget at every corner
   * - The loop and noise benches repeat the same balance search, and the
       loop bench's fall-back path printed a literal ``$rail_op`` and went on
       to a figure when no offset brought OUT2 near mid-rail.
     - minor
     - One script, benches/balance.ngs, finds the balance and settles there
       for both. Where no offset brings OUT2 near mid-rail, the vector that
       it prints is never set and the run is void.
     - loop and noise benches; the void runs below
   * - Two comments misled the next design step: the delay's clear switches
       were said to leak well below the charge current, which fails at a few
       nanoamps, and the divider's step was given as 10.3 to 11.6 mV.
     - minor
     - The comments now say that the switches leak a few nanoamps at
       fast_hot and that the step is 10.8 to 12.3 mV by the ratios.
     - reading

The balance script's two void paths were each run once at tt. With the
reference at 0.75 V (``signoff sim signoff/fujrel.toml loop --corner tt --at
vref=0.75``) the trip lies above the supply, the coarse sweep prints "OUT2
never crosses mid-rail", and every run gave no value. With a scratch copy of
benches/balance.ngs whose mid-rail window is zero, every offset printed "OUT2
is off mid-rail", the print of rail_op_v failed, and every run gave no value,
although the deck went on to print a phase margin. In both cases the loop rows
were reported as not measured.

Review of the macro and the modes
---------------------------------

The revised plan for the macro and the two modes was read before they were built,
with hand estimates and no simulations. The rows below are the findings on the
macro and the fine trim. The findings on the long release delay (a leaking charge
current that never releases, the slow threshold crossing, the rule for a change of
the delay setting, and the tester's wait for NRST) belong to a mode that is not
built yet, and stay open with it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A half step cannot reach +/-3.8 mV over temperature: with steps of 5.2
       to 6.3 mV, quantisation alone leaves about 3.2 mV, and the drift over
       -20 to 85 C, the spread of a predicted code and the FORCE offset bring
       the worst case to about 6 mV.
     - serious
     - Two fine bits short half a unit and one unit at the top of the string,
       for steps of 1.5 to 3.3 mV by the ratios; blank fine fuses keep the
       171-unit string. The tester procedure subtracts the FORCE offset and
       measures the codes that it chooses.
     - trim_fine_error, trim_fine_error_cold and trim_fine_error_hot (tt, ten
       samples); tester_final_error and tester_final_error_mismatch;
       divider_taps (step_min, step_max, fine_switch); make trim-corners
   * - BAD's power-up capacitor was sized without BAD's wire, which in the
       macro runs to the divider and the delay.
     - minor
     - The power cycle runs on the extraction of the whole macro.
     - macro_release and macro_low_ramp in signoff/macro.toml
   * - CI had about 30 CPU-minutes of headroom, and the fine trim adds more
       codes to search.
     - minor
     - The trim search simulates the coarse codes near 1.080 V and then only
       the fine settings of the chosen one, each in a slot of one transient.
       The transient benches that read no trip point take a largest step of
       1 us. The trip and trim benches end each ramp 1 to 10 us after its
       decision, and the tester bench's clock and data pins carry no
       capacitance.
     - the clean-clone run of .ci/run at commit 027252f: 27.7 minutes and
       155 CPU-minutes on 8 cores (doc/design_notes.md)
   * - At ff, 85 C with wcs passives OUT1 sits 23 mV above INT, and the noise
       reaches 392 uV rms.
     - serious
     - M1's source resistor lifts OUT1, and a narrower M2 stays saturated.
     - noise and pair_cascode_margin, every corner and crossing
