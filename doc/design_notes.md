# Design failures

Each entry is a failure met while the blocks were designed, with its cause and its fix.

## Schmitt trigger read a mid-rail OUT2 as GOOD at power-up
Cause: the input devices were long (0.5 to 2 um), and long sg13_lv NMOS conduct 30 to 120 times more than PMOS at 0.15 V of gate drive below threshold. With OUT2 at half the rail the trigger settled GOOD near a 0.23 V rail, and its hysteresis kept it there.
Fix: the input devices are 0.13 um long, where NMOS and PMOS leak alike, with the PMOS ten times wider, and the GOOD and BAD inverters are skewed towards BAD.

## BAD lagged the rail on a 10 us ramp at slow_cold
Cause: in deep subthreshold the inverters could not charge BAD in time, so BAD sat near 0.06 V at a 0.4 V rail, and a mid-rail OUT2 went GOOD between 0.6 and 0.7 V.
Fix: small cap_cmim capacitors from VDD to BAD (about 14 fF) and to the trigger's inner node (about 6 fF) hold both high on a fast ramp.

## Schmitt thresholds read low on OUT2
Cause: when the trigger switches, its input gate capacitance kicks OUT2 by about 110 mV through the bench's 100 kohm source, so a threshold read on OUT2 came out 50 mV low.
Fix: schmitt_levels reads the threshold on the source side of the resistor.

## gm check of the gm/ID tables failed at 85 C
Cause: the check compared gm with a finite-difference slope whose end points are one-sided.
Fix: the end points are left out of the check.

## Bias current reached 90 % only at a 0.9 V rail
Cause: the 4 um long NMOS of the beta multiplier lose about 20 % of their current for 0.4 V of drain voltage, so the current kept rising with the rail.
Fix: cascodes on the NMOS pair (w=4u l=1u). On its own bench the bias then reaches 90 % at a 0.56 V rail at tt.

## BIAS_OK rose at a 0.2 V rail
Cause: the bias-running check alone is set by any trickle of bias current.
Fix: BIAS_OK also needs a half-width replica of the stack's M1 and M2, gates at VDD, to win against a mirror of the stack's load current. It now stays low below about 0.7 to 0.8 V.

## Rail detector from a chain of NMOS with gates at VDD
Cause: its gain was too low. The node sat at 0.2 to 0.4 V and the following inverter drew 2.3 uA at fast_hot.
Fix: dropped in favour of the stack replica.

## Replica margin of twice the load current
Cause: with 2x margin BIAS_OK rose only at about 1.15 V at fast_hot, after the rising trip point, because the stack's M1 and M2 with gates at VDD sink only about 1.05 times I1 plus the injector's unit at 1.2 V.
Fix: the margin is 1.5x.

## Replica as three long devices in series
Cause: the channel of three 100 um long devices charged slowly, so BIAS_OK came about 1.5 us after a 10 us ramp had ended.
Fix: one half-width device.

## Start-up gated by the unsquared ALIVE
Cause: the bias was slow to start, and bias_start_v reached 1.06 V at slow_cold.
Fix: the start-up is gated by the squared LIVE with a slow hand-over.

## .noise failed to converge
Cause: with a save list, ngspice saves nothing for .noise, prints "no data saved", then a misleading "too many iterations".
Fix: save all before the noise analysis.

## Operating point off the balance
Cause: at about 60 dB of gain and reltol=1e-4, the operating point after alter put OUT2 up to 0.47 V away from the swept crossing.
Fix: reltol=1e-6 in the noise and loop benches.

## OUT1 too high for the stack
Cause: a weak-inversion mirror put the balanced OUT1 near 0.8 V, which M1 could not use at about 150 nA.
Fix: a longer mirror (VSG about 0.53 V) and a narrow, 40 um long M1 whose threshold is near 0.5 V.

## M2 in triode at the balance
Cause: M1 in strong inversion needed MID at about 0.46 V, which put M2 in triode with OUT2 at mid-rail, and the chain gain fell to 43 dB.
Fix: long input devices lower the tail node, M1 is 40 um long, and the replica level tracks M1's saturation voltage.

## Phase margin of the dc-control loop
Cause: a Cf of 0.45 pF gave only 54 degrees at tt.
Fix: Cf of 1.1 pF, for 68 to 71 degrees.

## Timestep too small where the rail crosses the reference
Cause: the bench reference was min(v(vdd), vref), whose kink stalled ngspice's time step when the rail crossed 0.6 V during a brown-out step.
Fix: a smooth minimum in the fixture, and 1 nF of decoupling behind the rail's 1 ohm.

## Deck measures in the netlist could not be used in the control block
Cause: .meas results written in the netlist were not available as vectors to let, and a .meas window may not name another measure.
Fix: the top-level benches run their analyses and measures in the control block.

## Timestep too small at the comparator's decision
Cause: the decision edge flips the Schmitt trigger, and a failed Newton iteration there drove the rail's iterate to hundreds of volts (the kit's PSP model limits no iterate), so ngspice cut its step to 1e-19 s. The node it named (VREF, TEST_EN, FORCE or the rail) changed with femtofarads anywhere. The Schmitt's node NT, between the NAND's NMOS, floats while TEST_EN is low and had only 1 fF.
Fix: 5 fF of estimated wire load on every inner node of the Schmitt trigger, second-order Gear, up to 100 iterations a time point and a tighter charge tolerance (chgtol=1e-16) in every simulation. No tolerance was loosened. Before the wire loads, one full sign-off run stalled in 8 runs with second-order Gear and in 5 with the trapezoidal method. After them, the trapezoidal method still stalled the power cycle at tt, so Gear was kept.

## Tester error of 3.5 to 4 mV
Cause: the kit's NMOS output conductance. The 120 mV rail change between the tester's 1.2 V and the trip reached only the diode side's drain, and the pair's 33 dB turned it into 2 to 2.7 mV at the tap. A cascode on the PMOS mirror alone changed nothing.
Fix: self-cascodes on the input devices and on the mirror. The error was then 0.8 to 1.1 mV; with the lifted OUT1 ("Trip-point noise over its limit at ff, 85 C with wcs passives") it is 1.08 to 1.35 mV.

## Rising trip 14 mV late, hysteresis near 60 mV
Cause: while BAD, OUT1 sat near VDD, the dc-control loop railed and MID fell to 0.1 V, leaving the large M2 in triode. Its gate charge, multiplied by OUT2's swing, had to be removed by gm times a small overdrive on the slow rising ramp.
Fix: a long diode clamp from OUT1 into the pair's tail, which holds OUT1 near 0.8 V while BAD and carries a few nanoamps at the balance, and a smaller M2 (6u/12u). A clamp from OUT1 to OUT2 also worked but let the pair draw twice its tail while BAD. M2 at 4u/8u dropped the phase margin below 60 degrees. Both were changed later: M2 is 1.2u/12u and the clamp is gone ("Trip-point noise over its limit at ff, 85 C with wcs passives").

## Balance finder jumped across mid-rail
Cause: at reltol=1e-6 fresh operating points failed at slow_cold, and one bad point could fake a crossing.
Fix: both sweeps run at reltol=1e-4 and fall from the GOOD side, a crossing counts only where its neighbours agree, and the tolerance is tightened only for the final operating point, AC and noise. A sweep with no crossing leaves the balance unset and voids the run.

## Bias never restarted after a fast collapse at slow_cold
Cause: the start-up's gating node, its slow inverter and a 37 fF capacitor held charge across the 10 us off time.
Fix: DEAD, a static inverter of the loop current with 100 fF from VDD, drives an NMOS injector on PBIAS and keeps no state.

## Bias reached 90 % only near a 1 V rail in the monitor
Cause: the cascode diode stacked on the NBIAS diode needed two gate voltages plus a saturation voltage, and the start-up hand-over let the current fall back.
Fix: one cascode over the four units, its gate from a separate quarter-unit branch through two diodes.

## NBIAS lifted to 0.2 V by the rail ramp
Cause: long PMOS with gates on NBIAS coupled the rising VDD into NBIAS.
Fix: no PMOS gate sits on NBIAS.

## NRST held at 0.16 to 0.33 V after a collapse at slow_cold
Cause: NRST_N and BIAS_OK kept their released state through the collapse, and at a 0.3 V rail the PMOS pull-ups are 30 to 70 times weaker than the NMOS.
Fix: BIAS_OK is pulled low through an NMOS driven by DEAD, the NAND's PMOS are wider and 0.5 um long, and the NRST pull-down is 2 um wide and 1 um long.

## Timestep too small at the release edge
Cause: the 0.13 um squaring inverter on the slow edge of the threshold inverter.
Fix: 0.5 um devices and 20 fF cap_cmim on the threshold inverter's output. The Schmitt trigger's inner nodes between its 0.13 um devices now carry 5 fF of estimated wire load, where 1 fF let the decision edge stall.

## Runs stopped with "Timestep too small" at the decision edge
Cause: the PSP model, loaded through OSDI, limits no Newton iterate. After a failed step ngspice cuts the step and starts again from the failed iterate, so one far-off iterate at the start of the Schmitt trigger's regenerative edge (SB leaving 0 V while OUT2 passes mid-rail) failed every retry down to a step of 1.25e-19 s, an eighth of delmin. The node that ngspice names is only the first of its list.
Fix: trtol=1 in the [spice] options, which tightens the step control and loosens no tolerance. A run of the stalling decks at commit 017f10c gave these counts: the options of that commit stalled 6 of 28 runs (three trim samples, the tester bench at tt, the trip bench at code 0 at slow_cold); trtol=1 stalled none of 84 (the six stalls, all ten trim samples at every code, the trip and cycle benches at tt), moved the trim figures by 0.03 mV at most and cost 1.3 to 3.5 times the run time. A 10 ns maximum step also cured the 28 runs at 5 to 19 times the cost, and a 30 ns step made a new stall. Earlier attempts that did not cure it were Gear with maxord=2, itl4=100 and chgtol=1e-16, the trapezoidal method, rail decoupling, a smooth bench reference, pin capacitance and 5 fF on the Schmitt's inner nodes. The last sign-off run shows whether any run stopped (see the README's results).

## Release counted from BAD's edge
Cause: the release figure started at BAD's falling edge, which hides the comparator's own lag at power-up (about 4 us at tt on the 10 us ramp).
Fix: the release counts from the rail's crossing of the rising trip point. The cycle and slowramp benches measure that trip point in the same run, on a 0.5 mV/us rise from 1.10 V after the cycle, and print the lag as decision_lag_us.

## DC sweep for the rising trip point stalled at the fold
Cause: a DC sweep of the rail upwards from 1.0 V follows the BAD branch of the bistable monitor up to the fold, where no operating point near the last one exists. At tt it needed gmin stepping at every point, took 29 minutes, and stopped at 1.1255 V with "Timestep too small" in the transient operating point.
Fix: the slow transient rise after the cycle, which costs about 50 % more simulated time and passes the fold as an ordinary decision edge.

## Trim reach lopsided
Cause: code 4 tapped 140 of 252 units with four codes above it and three below, so code 7 fell at 1.0573 V by the ratios and a part whose untrimmed trip lay above about 1.116 V had no code within 1.080 V +/- 12 mV.
Fix: 171 equal units of 14.0 kohm with code 4 at 95 units and taps at 91 to 98. By the ratios the worst residual over 1.04 to 1.12 V is 5.90 mV.

## Trip ramps could not reach code 0's rising trip
Cause: the trip bench and the trim search started their ramps at the corner's supply, and at code 0 a part with a high untrimmed trip rises above 1.2 V, so it started BAD and measured nothing.
Fix: both bring the rail to 1.32 V, the top of the regulated rail, before each falling ramp, and the trim windows scale with each code's own trip point.

## Bench parameters given as one comma list
Cause: `--at trim2=0,trim1=1,trim0=1` is read as a sweep of trim2, which gave a wrong code without an error.
Fix: one --at a parameter, and rows use `at = { trim2 = 0, trim1 = 0, trim0 = 0 }`.

## LVS of the drawn cells refused the estimated wire loads
Cause: the pair's and the bias's schematics kept their Cw_ capacitors, which LVS counts as ideal elements that no layout holds.
Fix: drawn cells lose their estimated wire loads. Their wiring now comes from extraction (184 fF in the pair and 605 fF in the bias).

## Extraction delays BIAS_OK
Cause: 19 to 80 fF of extracted wiring on the detector's weak nodes (STRONG, REPLICA, PBIAS, DEAD), against 1 to 5 fF estimated, makes BIAS_OK rise 55 to 70 mV of rail later on the 10 us ramp (1.030, 1.022 and 1.136 V at tt, slow_cold and fast_hot against 0.970, 0.957 and 1.066 V on the schematic). Moving those nets into neighbouring rows and widening the track pitch did not move it.
Fix: none yet. The release rows and early_good_margin judge its effect.

## Dummy rows and notched n-wells failed DRC
Cause: each device row had its own n-well and ntap, which left notches (NW.b, NBL.b).
Fix: one n-well rectangle a well region, with tie strips across the whole cell.

## Pair gain low at fast_hot
Cause: with OUT1 at the stack's 0.5 V threshold the input drain INT sits near 0.46 V, so the cascode XCT has about 40 mV across it and works near triode. Its gain is 22.6 dB at fast_hot on the extracted cell against 36.8 dB at tt, and it is steep in the OUT1 level.
Fix: M1's source resistor lifts OUT1 ("Trip-point noise over its limit at ff, 85 C with wcs passives"). The extracted cell's gain is 40.8 to 43.2 dB at the three corners with OUT1 at the stack's new 0.6 V threshold.

## Limit cycle of the dc-control loop in GOOD
Cause: with OUT1 low, M1 and M2 are off, so MID has only its capacitance and the loop is two integrators. MID swung 0.17 to 0.38 V at about 125 kHz at slow_cold.
Fix: a tie device from MID to the replica level REP (w=2u l=12u, gate on the replica's gate), which carries no current once MID sits at REP and tracks M2 over the corners. MID now settles to microvolts in both holds of the settle bench.

## Phase margin stuck near 64 degrees whatever Cf
Cause: the OUT2 pole and zero fell near the crossover, from a few kHz cold to about 50 kHz hot, so a larger Cf never cleared them. The MID pole itself cost only about 2 degrees.
Fix: the tie's conductance at MID flattens that step. Cf is then 7.5u x 7.5u (about 84 fF) to hold the crossover at 66 to 110 kHz, because a lower crossover raised gain_peak_db at fast_hot. A 150 fF capacitor on OUT2 was tried first and made the margin worse (51 to 57 degrees).

## Tie raised the stack's current while BAD
Cause: the tie pulls REP towards the low MID, so the sense pair no longer steers fully and the fold branches conduct 40 to 60 nA more.
Fix: the sense pair's tail is a quarter unit (four units in series). The stack draws 291 nA while BAD at tt and 409 nA at fast_hot with its 1.32 V rail (414 nA before), against a 0.40 uA budget at 1.2 V.

## Settle window caught the delay cell
Cause: the end of the delay capacitor's charge kicks PBIAS, which moved MID by 1.3 mV at tt when the GOOD hold began right after the ramp.
Fix: the GOOD hold starts at 150 us, after the release.

## Trip ramp above code 7's rising trip
Cause: the power cycle's slow rise for the rising trip point started at 1.10 V after a drop to 1.06 V, but code 7 falls at about 1.045 V and rises at about 1.084 V, so the part never asserted and the measurement failed at code 7.
Fix: the drop goes to 1.00 V and the slow rise starts at 1.06 V.

## Extraction cut the loop's phase margin
Cause: the first drawing of the stack joined every net on a spine at the cell's left edge, so the sense amplifier's nets ran 60 to 80 um of Metal2 beside each other. DRAIN_A, DRAIN_B and MIRROR carried 40 to 46 fF each and LOOP 35 fF, about 12 fF of it between neighbouring sense tracks, against 1 to 3 fF estimated. The sense nodes run on 10 to 25 nA, so their poles fell towards the loop's crossover, and the extracted loop kept 62 deg at tt (80 deg on the schematic), read a second crossing near 10 kHz at 85 C, and its operating point failed once at tt.
Fix: the sense PMOS sit over their NMOS fold, MID and the sense nets rise in Metal3 among their devices instead of on spines, and Rf and Cf sit under the fold. The four sense nets then carried 8 to 12 fF and MID 15 fF, and the extracted loop kept 71.8 to 79.8 deg at the three corners with the first tie (w=2u).

## Loop margin at ff, -20 C with wcs passives
Cause: on the extracted core with the first tie (w=2u) the loop crossed over at 54 kHz, where the OUT2 step already lags MID by 35 to 40 deg, and kept 47.6 deg at this crossing (64.0 deg on the schematic with estimated wire loads). The same step cost 8 deg more there than with bcs passives.
Fix: the tie is 5u wide (1u since M2 became 1.2u wide, five sixths of M2's width as before). Its conductance at MID lowers the loop's DC gain from about 24 dB to 7 to 13 dB, so the loop crosses over at 15 to 29 kHz, below most of the step, with less of the dominant pole's lag. The extracted loop keeps 94.6 to 103.2 deg at the three corners, 80.4 to 103.2 deg at the six recorded crossings and 71.0 deg at this one. A 4u tie kept 62.2 deg here. MID still settles to microvolts in both holds. The cost: the stack draws 299 nA while BAD at tt (sign-off run of 6278e47) and 417 nA at fast_hot (supply bench alone), against 291 and 409 nA before, and the rail-referred noise at fast_hot rose from 104.8 uV rms (sign-off run of 9c2c663) to 136.2 uV rms (sign-off run of 6278e47), within the limit of 300 and the stretch of 150.

## Supply bench fed the rail from the force pin
Cause: the force source's first segment ran linearly from 0 V at 0 us to the supply at 260 us, so during the 1.0 V hold FORCE stood near 1.21 V and at fast_hot pushed 3.2 uA through the force switch into the divider's top, and the held current read -0.73 uA.
Fix: FORCE holds 0 V until 259 us and goes to the supply before test mode begins.

## Metal2 notch beside MID's riser
Cause: MID first rose at x = 27.0 um, 0.7 um from the tie's drain contact on the same track, and the two via pads left a Metal2 notch under 0.21 um (M2.b) in the stack's first DRC run.
Fix: MID rises at x = 24.5 um, clear of the tie's contacts.

## Logic reset at 0.4 V on a collapsing rail
Cause: the co-simulated logic first read NRST against a fixed 0.6 V threshold, so NRST following a collapsing rail read low while the rail was still above the logic's 0.4 V supply threshold. The logic was reset on the way down, which hid the case of a test flag that survives a collapse.
Fix: each logic input is read against half of VDD, as a CMOS input on that rail reads it.

## Setup slack of -10.7 ns on TRIM
Cause: the first constraints put an output delay on TRIM as well as a bound on the fuse path to it, so the fuse path was timed against TCK twice over.
Fix: every path to TEST_EN and TRIM is bounded with set_max_delay, because the monitor has no clock to sample them by.

## Detailed routing held up at 30 % utilisation
Cause: one Metal3 spacing error at 30 % core utilisation took the router 2 min 41 s to clear.
Fix: 20 % utilisation routes in 13 s, and the flow runs on two threads.

## Icarus read known buses as unknown
Cause: this Icarus returns 1 for $isunknown of a concatenation even when every bit is known, so the reset test failed on clean outputs.
Fix: the reset test checks an xor reduction of the outputs for x and z.

## Model returned wrong values from nested functions
Cause: OpenVAF returned wrong values from nested analog function calls.
Fix: the model's smooth step and mix are macros.

## Via pads too close in the Schmitt trigger's short devices
Cause: the source and drain strips of a 0.13 um device are 0.51 um apart, so the kit's 2 x 2 Metal1 to Metal2 via pad came within 0.08 um of the other strip (M1.b), and the Metal2 to Metal3 pads beside the risers left Metal2 notches (M2.b) in the Schmitt trigger's first DRC run.
Fix: the Schmitt trigger's layout uses a 1 x 2 cut Metal1 to Metal2 via and a single-cut Metal2 to Metal3 via.

## BAD's own wiring against its power-up coupling
Cause: in the drawn Schmitt trigger BAD's wiring adds about 4 fF to VSS and 1 fF to TOUT against XCBAD's 14 fF to VDD, so on a 10 us ramp at slow_cold BAD dropped 216 mV below the rail at mid-ramp on the extraction (schmitt_powerup bench), against 174 mV on the schematic.
Fix: BAD's spine lies beside VDD and away from TOUT, which halved its coupling to TOUT. The capacitor sizes are unchanged, and the power cycle on the extracted macro, where BAD also runs to the divider and the delay, judges the result (macro_early_good_margin, macro_low_ramp).

## Via pad against the NRST driver's supply stub
Cause: in the delay's first drawing the VDD stub of the 0.13 um NRST driver PMOS passed 0.08 um from its drain's Metal1 to Metal2 via pad on the NRST track, against 0.18 um (M1.b).
Fix: that via is moved 0.3 um to the right and joined back in Metal1.

## Bench bias unit below ground at a low rail
Cause: the delay cell's bench first fed its PBIAS unit from a fixed 100 nA source, which drove PBIAS far below ground while the rail was near 0 V.
Fix: the bench current ramps with the rail, and PBIAS dips 41 mV at most (slow_cold).

## Power cycle on the extracted macro took 18 minutes
Cause: the extraction gives each resistor body a node of its own, tied to ground through 1e15 ohm and coupled to the string nodes and its neighbours by tenths of a femtofarad. The drawn divider brings 173 such nodes. The power cycle at tt took 18 min on the extracted macro and more than 13 min with the six cells extracted one by one, against 2.5 min with the divider as a schematic. Grounding the bodies' couplings in a copy of the netlist brought it back to 2.2 min, so the nearly floating nodes, not the number of elements, held the time step down.
Fix: rshunt=1e12 in the [spice] options of every configuration, which puts 1 Tohm (1.2 pA at the full rail) from every node to ground. The power cycle on the extracted macro at tt then took 2.6 min, and its figures moved by under 0.02 us (release, assert), 0.1 mV (rise, BIAS_OK margin) and 0.0004 % of the rail (NRST from 0.4 V). A shunt of 1e10 moved the rising trip point by 15 mV, so it was not used. The shunt also draws about 1 pA from each of the divider's extracted nodes, about 200 ppm of its string current: on the drawn divider alone at tt (signoff sim signoff/core.toml divider_taps at commit ee3dde3, then the same deck without rshunt) the ratio at code 4 reads -316.5 ppm with BAD low and -171.6 ppm with BAD high, against -100.7 and +33.4 ppm without the shunt, so every trip point simulated here reads about 0.23 mV above the part's.

## VDD shorted to FORCE in the drawn divider
Cause: the kit's two-finger PCell draws each Metal1 strip twice, so the divider's script, which mapped the strips in order to source, drain and source, put a switch's drain on a source strip, and LVS found VDD and FORCE shorted.
Fix: the script drops duplicate strips by their x before it maps them.

## Metal2 notches between close vias in the divider
Cause: the divider's one-column vias, chosen because the kit's 2 x 2 pad would reach the neighbouring drain stub 0.51 um away, left gaps under 0.21 um above and below a 0.4 um track where two vias sat close together, and the first DRC run found 40 M2.b errors.
Fix: Metal2 fills the track between vias closer than 0.8 um.

## Divider risers too close
Cause: the S7 riser landed 0.13 um from SELB3's riser, and the script's own spacing check stopped the build.
Fix: the SELB risers of codes 3 to 7 rise at a clear x.

## Divider risers too close after the fine trim
Cause: the fine switches and their inverters widened the start of the PMOS row by 12.3 um, and with the array moved by as much to keep each tap unit under its gate, the S7 riser landed 0.67 um from SELB3's riser, under the script's 0.7 um spacing, so the build stopped.
Fix: the array stands 0.35 um further right (ARRAY_LEAD of 7.1 um from the first tap gate), which leaves S170's riser 0.95 um from TEST_ENB's.

## Layout builds at once removed each other's kit files
Cause: the kit's PCell library preprocesses each of its modules into the temporary folder under a fixed name (/tmp/bondpad_code_pre.py, say) and deletes it after loading. The sign-off builds the GDS of its two divider faults in two copies at once, and one build deleted a file that the other was loading, so the hysteresis_segment_top build stopped with FileNotFoundError and its fault counted as uncaught. Six layout/delay.py runs at once failed three times in six before the fix.
Fix: layout/core.py points the temporary folder at a folder of its own for each build before it loads the library, and removes it on exit. Six runs at once then all passed.

## CI over its CPU budget
Cause: the first clean-clone run of .ci/run with all six cells extracted (commit f3c73ad) took 28.7 minutes and 181.7 CPU-minutes on 8 cores, over the 180 CPU-minutes that a 2-core machine allows. `make cycle` ran the cycle bench of signoff/fujrel.toml at tt, which its rows run four times (the plain run, both ends of the rail and code 7), about 100 s each.
Fix: `make cycle` runs the cycle bench of signoff/macro.toml, once at tt on the extraction of the whole macro, in about 1 minute. The next clean-clone run (commit 31e16cb) took 25.8 minutes and 166 CPU-minutes. A longer time step in the trip bench was tried and not taken: at tt the falling trip point read 1.078559 V with a largest step of 50 ns, 1.078560 V with 100 ns (as used) and 1.078604 to 1.078606 V with 200 to 500 ns, so a step of 200 ns would have saved about half of the bench's time for an error of 45 uV.

## Fine switches sized for on-resistance alone
Cause: the first fine switches (PMOS, w=5u l=0.13u ng=4) moved the trip of a fine code 0.35 mV from its unit-count value at tt and 0.42 mV at fast_hot, over the 0.2 mV allowed, because the two switches in series for fine 11 came to 740 ohm against a 14 kohm unit. Widening alone did not settle fast_hot: with w=600u the off switches' leakage at 85 C moved fine 00 by -1.1 mV and the figure rose to 1.13 mV, and a longer channel (l=0.2u, 0.3u) raised the on-resistance more than it cut the leakage.
Fix: w=30u l=0.13u ng=6, near the least sum of the two effects. On the schematic the fine switches move a fine code by 0.065, 0.045 and 0.140 mV at tt, slow_cold and fast_hot (benches/blocks.toml divider_taps), and fine 00 stays within 0.06 mV of the 171-unit divider at every coarse code.

## Trim search slower with a reset for every code
Cause: the first fine search set each code with alterparam and reset, so ngspice read the netlist again and powered the monitor up for every ramp, and a sample took 240 s at tt on the schematic. Its narrow ramps also read 25 to 40 uV away from the trip bench's wide ramp at the same code.
Fix: the trim levels are sources of their own (benches/stimulus.spice), and every ramp after mid code's runs in a slot of one transient that stops before the slot, alters the rail's and the trim sources' levels and resumes. A sample took 162 s, and the slot readings came within 5 uV of the trip bench's (code 3 with fine 00 and 11 at tt). The trip bench itself now stops after its falling ramp and places the rising ramp 20 to 75 mV above the measured fall, which gave the same trip points to the microvolt at tt and fast_hot at codes 4, 0 and 7 with fine 11, in 780 us in place of 1.04 ms; since commit a1b1fb4 it also stops at each decision ("CI twice its time with the fine trim").

## CI twice its time with the fine trim
Cause: the first CI run with the fine trim took 66 minutes. Every transient bench capped its time step at 100 ns, so a 1 ms run took at least 10,000 steps, each a full solve of the extracted monitor, and the fine trim added a search of about six codes and two temperatures a sample and a third sweep to the tester procedure.
Fix, in part: the power-cycle, slow-ramp, brown-out, test-mode power-down, settling and supply benches take a largest step of 1 us. At tt on the extracted monitor (the work tree's sign-off run of commit 6ea01d2 at 100 ns, then `signoff sim signoff/fujrel.toml ... --corner tt --samples 2` at 1 us) the cycle's release moved by under 0.01 us, its rising trip by 10 uV and the supply currents by under 0.02 %. The benches that read a trip point on a slow ramp (trip, trim, tester and the model bench's transistor runs) keep 100 ns: with 1 us they moved a trip point by up to 50 uV, and in a clean-clone CI run five of their runs stopped with "Timestep too small" (trip at fast_hot, samples 4 and 5; trim at tt, samples 5 and 10; the model's transistors at fast_hot), where the same runs at 100 ns had passed. Two more changes were tried and not taken. KLU in place of Sparse gave the same trip points to the microvolt, but with the 1 us step six runs of a clean-clone CI stopped with "Timestep too small", .noise printed no output noise, and the loop bench's phase margin at tt moved from 94.07 to 97.51 deg. The trapezoidal method read the same trip at tt within 1 uV in 20 % less time, but stopped with "Timestep too small" on the trip bench at coarse code 7 with fine 11, on two tester samples and on one model sample. The clean-clone run of .ci/run at commit bb6fbca, with every configuration SIGNOFF PASS and no run stopped, took 57.5 minutes and 357 CPU-minutes on 8 cores, so CI stays over its time budget (signoff/pending).
Fix, the rest: profiling the trip bench at tt showed its 144 s going to 11,069 accepted and 1,190 rejected time points, 102 s of it in the PSP device evaluation of the 475 transistors, so KLU could save only about a tenth; the step sat at its 100 ns cap except at power-up (about 1,900 points) and at each regenerative edge of the Schmitt trigger (260 to 650 points). The time therefore had to come from simulating less. The trip bench now stops 1 us after its falling decision, places the rising ramp from the fall it measured, and stops 10 us after its rising decision: the tt run ends at 459 us in place of 780 us, with the same trip points within 0.4 uV at tt, slow_cold and fast_hot at coarse codes 4, 0 and 7 with fine 11. The trim bench ends each slot's ramp 1 us after its decision and starts the next slot there, which moved the tt samples' fine errors by up to 30 uV. The tester bench's TCK and TDI pins lost their 1 pF: behind their 1 kohm source the RC tail was followed down to ngspice's charge tolerance and cost about 3,000 time points per key burst, and the pins reach only the logic's input bridges; the tester's figures at tt stayed the same (FORCE less rail 1.022 mV, final error 0.574 mV, code 15). The clean-clone run of .ci/run at commit 027252f (empty HOME, 8 cores, no other job on the machine) took 27.7 minutes and 155 CPU-minutes (9,253 s user and 63 s system), with every configuration SIGNOFF PASS and no run stopped with "Timestep too small", so CI is within its budget and ci:time left signoff/pending. The margin is small: a second clean-clone run, at commit 4c9e986 with the same code, took 28.8 minutes and 161.5 CPU-minutes, all SIGNOFF PASS. On 2 cores 155 to 162 CPU-minutes come to about 80 minutes. The fall from 357 CPU-minutes is larger than the shorter runs explain: the per-bench times of the bb6fbca run, scaled by the shorter ramps and the tester's fewer points, gave about 280 CPU-minutes, and whether that run shared the machine with other jobs was not recorded.

## Trip-point noise over its limit at ff, 85 C with wcs passives
Cause: the balanced OUT1 sat at the gate voltage that M1 needs for the stack current, 0.40 to 0.61 V over the corners and crossings, while the cascodes' sources sat a fixed gate-source step below TAP and VREF. At ff with wcs passives OUT1 came within 19 to 23 mV of INT, so XCT worked in triode, the pair's gain fell to about 10 dB and the noise referred to the rail reached 392 uV rms at ff_hot_wcs and 252 uV at ff_cold_wcs (`signoff run benches/crossings.toml` at commit 7c39db1, limit 300). The diode side failed the other way: at ss and 85 C with bcs passives DIODE sat 70 mV above INR, under XCR's saturation voltage. XCT's margin is OUT1 less TAP plus its own gate-source voltage less its saturation voltage, so the input devices do not enter it. Three attempts failed, each run on the schematics at eight corners and crossings with the noise bench's balance:
1. The pair alone, with cascodes of 2.5 to 20 times the input W/L and inputs of W/L 0.03 to 0.2, left XCT 20 mV or more short of saturation at ff_hot_wcs and doubled the noise at tt (58 to 107 uV), because narrower devices leave weak inversion.
2. A source resistor under M1 alone lifted OUT1 by 50 to 60 mV at every corner and cut the worst noise to 144 uV, but left XCT 74 mV short at ff_hot_wcs and put M2 46 mV into triode at ss_hot_bcs: under OUT2's 0.54 V at 85 C the stack leaves M2 no room for a lifted OUT1 unless M2 takes more of OUT1 across its own gate.
3. A wider M1 over the resistor, which narrows OUT1's spread over the corners, and a narrower M2 saturated both cascodes, but the OUT1 clamp, a diode from OUT1 into TAIL, then drew 5 to 14 nA at the lifted balance and cost the pair about 8 dB.
Fix: M1 is 0.45u wide over 14 rhigh units of 21 um (0.83 Mohm at tt), whose drop of 106 to 155 mV lifts OUT1 to 0.53 to 0.69 V (schematics, the same eight corners and crossings). The drop follows rhigh over the bias's rppd, so it is largest with wcs passives, where M1's overdrive is least. M2 is 1.2u wide, the replica's M2 0.6u and the tie 1u, and the replica's three M1 stand on 42 units, three times M1's resistor at a third of its current. The cascodes are 6u/2u and the mirror loads 4u/6.5u, so that DIODE keeps XCR saturated at ss. The clamp is gone, because with a fifth of M2's gate area OUT1 recovers from BAD in time: the hysteresis at code 4 reads 42.4 to 44.6 mV (40.4 to 45.1 mV before). The price is M1, which works 60 to 90 mV short of its own saturation voltage at the balance on the schematics, since M1, M2 and the cascodes cannot all saturate under a 0.54 V OUT2 at 85 C; the stack's gain from OUT1 to OUT2 fell by 2 to 5 dB and the pair's rose by 1 to 29 dB at the balance (schematics). The resistor also carries the stack current while BAD, so with the rail held at 1.0 V at fast_hot OUT2 sits at 0.33 V instead of near VSS and the Schmitt trigger draws 475 nA (66 nA before), 2.909 uA in all from the rail (supply bench, clean-clone sign-off run of commit 1d83dcd). In the clean-clone sign-off run of commit 1d83dcd the noise reads 57.5 to 68.0 uV rms at the three corners (43.2 to 133.9 uV before), pair_gain 40.8 to 43.2 dB (22.6 to 40.5 dB), the cascodes' margin over 4.3 kT/q 37.7 mV at least, the stack alone's phase margin 71.7 to 88.7 deg (84.5 to 100.4 deg) and early_good_margin 103 mV at least (201 mV). `make crossings` at commit 1d83dcd reads 52.8 to 70.7 uV rms and a cascode margin of 30.8 mV at least at the seven crossings, and an early_good_margin of 53 mV at ff_cold_wcs (175 mV before). The stack cell grew by 27 um in height for the resistor row, and the macro from 186.5 to 206.5 um (0.0757 to 0.0838 mm2).

## Half the narrower M2 in the bias's replica let BIAS_OK rise early
Cause: scaled with the stack's M2 to 0.4u/8u, the bias's replica M2 let BIAS_OK rise at a 0.736 V rail on a 10 us ramp at ff_cold_wcs, against 0.774 V at 2u/8u, and early_good_margin fell to 3.1 mV there and 39.5 mV at ss_cold on the schematics.
Fix: the replica's M2 stays 2u/8u, wider than half the stack's M2.

