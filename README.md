# Fujrel

Fujrel is a brown-out and power-on-reset monitor for the 1.2 V core rail of a battery-powered wearable on IHP SG13G2. It holds the active-low reset NRST while the rail is below its trip point, which is trimmed to 1.08 V on the falling edge, and releases NRST 20 to 80 us after the rail has risen past the rising trip point. A test mode lets a production tester sweep a force pin in place of the rail, so that the trip point can be measured and trimmed without collapsing the chip's own supply. Every circuit is hand-written SPICE on sg13_lv devices and runs in ngspice with the PDK's models. The test-mode logic is SystemVerilog, and a Verilog-A model of the whole monitor carries the records that are too long for transistors. The user guide is the [datasheet](doc/datasheet.md), and the [tester procedure](doc/tester_procedure.md) tells a production tester how to trim the part.

The comparator amplifies with a stacked three-transistor gain stage and its dc-control loop, after the "three-transistor" high-gain amplifier in SSCS Circuit Analysis and Design Contest: The Winners of the 2022 Edition (IEEE Solid-State Circuits Magazine). Two stacked NMOS devices, M1 and M2, share the gate OUT1. An injector M3 feeds their midpoint MID, and a slow loop holds MID at the level of a replica of the stack. Above the loop's crossover M3's gate is held by Cf, and both devices amplify in one branch. A resistor under M1 lifts the balanced OUT1, so that the input pair's cascodes stay saturated at every corner and crossing (row pair_cascode_margin).

## Block diagram

```
 VDD ─┬────────── FORCE              VREF (0.6 V via 10 kohm)
      │             │                   │
 ┌────▼─────────────▼──┐ TAP  ┌─────────▼┐ OUT1 ┌──────────┐ OUT2 ┌─────────┐ BAD  ┌──────────┐
 │ divider             ├─────►│ pair     ├─────►│ stack    ├─────►│ schmitt ├─────►│ delay    ├──► NRST
 │ rhigh string, trim  │      │ NMOS +   │      │ M1 M2 M3 │      │         │      │ cap_cmim │
 │ mux, hysteresis and │      │ mirror   │      │ + loop   │      │         ├─► TOUT (test mode)
 │ force switches      │◄──── BAD (hysteresis) ─────────────────────────────┘      └──▲────▲──┘
 └───▲───────────▲─────┘      └────▲─────┘      └────▲─────┘                      BIAS_OK  │
     │TRIM[4:0]  │TEST_EN          └──── NBIAS, PBIAS from bias (beta multiplier) ─┴───────┘
 ┌───┴───────────┴─────┐
 │ test logic (SV)     │◄── TCK, TDI, TRIM_FUSE[4:0], and NRST as its reset
 └─────────────────────┘
```

The comparator core is the pair, the stack and the bias (circuits/fujrel_core.spice). The top (circuits/fujrel_top.spice) adds the divider, the Schmitt trigger and the release delay. Each leaf block is one file in circuits/, the test-mode logic is rtl/fujrel_test.sv, and the model is model/fujrel.va. Every block is drawn, and the six cells are placed as one macro, fujrel_top, with its pins at its edge, a LEF abstract and an xschem symbol (circuits/fujrel_top.sym). Every simulation of the monitor runs on the extracted layouts.

The divider is 171 equal rhigh units of 14.0 kohm at blank fuses. Coarse codes 0 to 7 (TRIM2..0) tap 91 to 98 units above VSS, so code 4 falls at 0.6 x 171 / 95 = 1.080 V, and the bottom 7 units, bypassed while BAD, give 34 to 44 mV of hysteresis by the ratios. Two fine bits short half a unit (TRIM3) and one unit (TRIM4) at the top of the string, through PMOS switches, so the 32 codes step the falling trip point by 1.5 to 3.3 mV by the ratios. The eight coarse codes bring any untrimmed trip point from 1.04 to 1.12 V within 5.9 mV of 1.080 V by the ratios, and the 32 codes within 1.6 mV (tests/test_trim.py).

## Current budget

Measured by the supply bench (fujrel/supply.py) in the sign-off run of commit 1d83dcd in a clean clone, with all six cells extracted. The bench simulates the top as it is: ngspice's .probe puts a zero-volt source at each block instance's VDD terminal, and the bench averages each after release (GOOD) and with the rail held at 1.0 V (BAD). tt and slow_cold run at 1.2 V, fast_hot at 1.32 V.

| Block | Budget | tt, GOOD (BAD) | slow_cold, GOOD (BAD) | fast_hot, GOOD (BAD) |
|---|---|---|---|---|
| divider | 0.50 uA | 503.2 (436.8) nA | 362.4 (314.8) nA | 933.0 (733.8) nA |
| pair | 0.53 uA | 519.6 (508.4) nA | 370.4 (360.6) nA | 765.9 (736.0) nA |
| stack | 0.43 uA | 137.2 (295.8) nA | 87.4 (219.4) nA | 240.2 (412.9) nA |
| bias | 0.37 uA | 356.4 (336.9) nA | 267.1 (254.2) nA | 590.0 (493.1) nA |
| Schmitt trigger | 0.17 uA, with the delay | 0.6 (8.8) nA | 0.0 (0.1) nA | 41.8 (475.4) nA |
| delay |  | 1.4 (25.6) nA | 0.2 (18.7) nA | 46.9 (58.1) nA |
| total from the rail | 2.00 uA | 1.518 (1.612) uA | 1.088 (1.168) uA | 2.618 (2.909) uA |

The budget is the plan's share at tt. The stack's share is its 0.40 uA and 0.03 uA moved from the 0.20 uA of the Schmitt trigger and the delay, because the stack draws 413 nA while BAD at fast_hot and the other two draw 2 nA after release and 34 nA while BAD at tt; row stack_budget holds the stack's current while BAD within 430 nA at every corner. With the rail held at 1.0 V at fast_hot the stack holds OUT2 at 0.33 V rather than near VSS, because the stack current flows through M1's source resistor, and the Schmitt trigger's input devices draw 475 nA there. The pair takes 0.03 uA of the bias's share, because its cascoded inputs raise the tail node and the tail units carry about 4 % more than their mirror. The divider, the pair and the bias exceed their tt shares at fast_hot, where the rail is 1.32 V and the rhigh and rppd units are at their low-resistance corner and 85 C; the specification's supply-current row holds the total at tt (1.518 uA against 4 uA).

## Layout

![The macro fujrel_top, rendered from its GDS by scripts/render_layout.py](doc/layout/fujrel_top.png)

The macro measures 405.8 um by 206.5 um (0.0838 mm2). layout/core.py draws the pair, the stack and the bias, and layout/divider.py, layout/schmitt.py and layout/delay.py draw the other three cells, each from the kit's PCells with straight tracks of its own. layout/macro.py places the six cells and joins them, and layout/lef.py writes the macro's LEF abstract from its drawn pins. `make gds` writes every cell and the macro to build/gds and the LEF to build/lef/fujrel_top.lef. scripts/render_layout.py renders the pictures in doc/layout from the GDS with the kit's layer colours.

The divider, the Schmitt trigger and the delay stand mirrored in the left column with their ports facing one channel of Metal3 trunks, and the pair and the stack face the same channel from the right, so that TAP, OUT2 and BAD stay short. The bias has a channel of its own. Metal4 tracks run from each trunk to its ports and join the two channels under the cells, and VDD and VSS run as 2 um trunks and tracks. In the shared channel the rails lie between the digital trunks (BAD, TRIM4..0, TEST_EN, NRST, TOUT) and the analog ones (TAP, VREF). The analog pins (VREF, FORCE) are on the south edge, and the digital pins and the supplies on the north edge.

| Cell | Size | Matching and placement |
|---|---|---|
| divider | 115.3 x 81.9 um | 174 rhigh units in three rows of 58 at a 1.4 um pitch, a dummy at each end of every row, the hysteresis segment and the tap units inside the middle row, each tap gate above its unit, the fine trim at the end of the top row (each half unit a pair of neighbours, then the TRIM4 unit) with its two switches and their inverters beside it, the VDD and FORCE switches side by side in one orientation |
| pair | 104.7 x 62.6 um | input pair and cascodes, mirror and self-cascodes in common-centroid rows with dummies at both ends |
| stack | 103.6 x 124.3 um | M3, M1 and M2 one above the other, the sense PMOS over their NMOS fold with MID and the sense nets rising among their devices, Cf with its rsil (four units of 25 um, a dummy at each end) under the fold, and M1's and the replica's resistors (14 and 42 rhigh units of 21 um) in one row at a 1.4 um pitch with a dummy at each end |
| bias | 136.6 x 158.5 um | the 1 to 4 pair as a centroid row (dummy, A A B A A, dummy), 18 rppd units in one row with a dummy at each end |
| Schmitt trigger | 30.7 x 41.7 um | one PMOS row over one NMOS row, BAD on one spine beside VDD and away from TOUT |
| delay | 45.5 x 59.8 um | the charge mirror's four units in one row between dummies, the 1.6 pF cap_cmim over the logic rows with the clear switches at the end of the NMOS row under its plate |

signoff/core.toml judges the DRC, LVS and extraction of every cell and one or two rows of each cell alone. signoff/macro.toml judges the macro's DRC, LVS (the top's schematic includes its children), extraction and LEF, and runs the power cycle on the extraction of the whole macro. A planted fault crosses the TRIM1 and TRIM0 tracks between the pins and the divider, and LVS catches it.

## Results

<!-- results: generated by scripts/results_table.py, do not edit by hand -->

Figures of the sign-off run of commit 1d83dcd in a clean clone (.ci/run on 8 cores with an empty HOME: 26.5 minutes and 148 CPU-minutes for the whole of CI). The rows of configuration fujrel simulate the monitor with all six cells extracted one by one and joined by the schematic top, those of configuration macro run on the extraction of the whole drawn macro, tracks between the cells included, and those of configuration core judge each drawn cell alone from its extraction. The logic rows come from Icarus and the OpenROAD flow, and model_agreement and model_hysteresis from the Verilog-A model.

Configuration core, verdict PASS:

| Row | Status | Figure, limit and corner |
|---|---|---|
| divider_ratio_fall | met | -378.784 ppm (at least -1000, at most 1000) at slow_cold; 3 values from -378.78 to -186.07 |
| divider_ratio_rise | met | -270.215 ppm (at least -1000, at most 1000) at slow_cold; 3 values from -270.21 to 64.522 |
| divider_step_min | met | 1.56288 mV (at least 1.5) at slow_cold; 3 values from 1.5629 to 1.6559 |
| divider_step_max | met | 3.32719 mV (at most 3.5) at tt; 3 values from 3.3117 to 3.3272 |
| divider_fine_switch | met | 0.148974 mV (at most 0.2) at fast_hot; 3 values from 0.046052 to 0.14897 |
| pair_gain | met | 40.75046 dB (at least 20) at fast_hot; 3 values from 40.75 to 43.249 |
| bias_branch_current | met | 90.8791 nA (at least 70, at most 250) at slow_cold; 3 values from 90.879 to 171.41 |
| stack_phase_margin | met | 71.7347 deg (at least 65) at tt; 3 values from 71.735 to 88.746 |
| schmitt_bad_fall | met | 67.2718 % of VDD (at least 60, at most 85) at tt; 3 values from 67.272 to 67.927 |
| schmitt_bad_rise | met | 53.508 % of VDD (at least 15, at most 55) at fast_hot; 3 values from 43.856 to 53.508 |
| delay_release_time | met | 37.0193 us (at least 30, at most 53) at tt vdd=1.2; 6 values from 37.019 to 45.807 |
| corners | met | tt, slow_cold, fast_hot |

Configuration fujrel, verdict PASS:

| Row | Status | Figure, limit and corner |
|---|---|---|
| trip_fall_untrimmed | met | 1.069261 V (at least 1.04, at most 1.12) at slow_cold sample 7; 30 values from 1.0693 to 1.0872 |
| trip_fall_trimmed | met | -5.491 mV (at least -12, at most 12) at tt sample 4; 10 values from -5.491 to 4.637 |
| hysteresis | met | 42.4461 mV (at least 30, at most 60) at fast_hot; 3 values from 42.446 to 44.637 |
| noise | met | 67.9508 uV rms (at most 300) at fast_hot; 3 values from 57.531 to 67.951 |
| assert | met | 2.12285 us (at most 5) at slow_cold; 3 values from 1.7198 to 2.1229 |
| low_ramp_10u | met | 0.0135661 % of rail (at most 10) at fast_hot; 6 values from 0.011824 to 0.013566 |
| release_ramp_10u | met | 30.9698 us (at least 20, at most 80) at fast_hot; 9 values from 30.97 to 56.787 |
| low_ramp_1m | met | 0.00854328 % of rail (at most 10) at fast_hot; 3 values from 0.0024913 to 0.0085433 |
| release_ramp_1m | met | 30.1112 us (at least 20, at most 80) at fast_hot; 3 values from 30.111 to 59.01 |
| tester_match | met | 1.354 mV (at least -3, at most 3) at fast_hot; 3 values from 1.187 to 1.354 |
| supply_current | met | 1.51823 uA (at most 4) at tt |
| dcc_phase_margin | met | 86.967 deg (at least 60) at slow_cold; 3 values from 86.967 to 98.95 |
| bias_startup_10u | met | 0.699023 V (at most 0.9) at slow_cold; 6 values from 0.42711 to 0.69902 |
| bias_startup_1m | met | 0.606704 V (at most 0.9) at slow_cold; 3 values from 0.50036 to 0.6067 |
| function_typical | met | 0 count (at most 0) at tt |
| function_corners | met | 0 count (at most 0) at tt; 3 values from 0 to 0 |
| model_agreement | met | 0.224343 mV (at least -5, at most 5) at slow_cold; 3 values from 0.12758 to 0.22434 |
| logic_bench | met | 0 count (at most 0) at tt |
| logic_setup_slack | met | 8.8759 ns (at least 0) at tt |
| logic_hold_slack | met | 0.1281 ns (at least 0) at tt |
| logic_route | met | 0 count (at most 0) at tt |
| pair_cascode_margin | met | 37.7489 mV (at least 0) at fast_hot; 3 values from 37.749 to 198.56 |
| deep_brownout | met | 0 count (at most 0) at tt; 3 values from 0 to 0 |
| testmode_powerdown_nrst | met | 0.0135667 % of rail (at most 10) at fast_hot; 3 values from 0.011824 to 0.013567 |
| testmode_powerdown_cap | met | 7.26504 mV (at most 60) at slow_cold; 3 values from 4.5664 to 7.265 |
| low_ramp_test_flag_set | met | 0.0135175 % of rail (at most 10) at fast_hot; 3 values from 0.012119 to 0.013518 |
| low_ramp_test_flag_clear | met | 0.0133984 % of rail (at most 10) at fast_hot; 3 values from 0.012119 to 0.013398 |
| tester_exit_edges | met | 0 count (at most 0) at tt; 3 values from 0 to 0 |
| tester_steps | met | 0 count (at most 0) at tt; 3 values from 0 to 0 |
| release_rail_span | met | 28.7738 us (at least 20, at most 80) at fast_hot vdd=1.2; 18 values from 28.774 to 61.9 |
| hysteresis_code0 | met | 50.7368 mV (at least 30, at most 60) at slow_cold trim0=0 trim1=0 trim2=0 trim3=0 trim4=0; 3 values from 48.358 to 50.737 |
| hysteresis_code7 | met | 37.7976 mV (at least 30, at most 60) at fast_hot trim0=1 trim1=1 trim2=1 trim3=1 trim4=1; 3 values from 37.798 to 39.825 |
| hysteresis_mismatch | met | 42.8382 mV (at least 30, at most 60) at tt sample 6; 10 values from 42.838 to 44.848 |
| tester_match_mismatch | met | 1.303 mV (at least -3, at most 3) at tt sample 8; 10 values from 1.084 to 1.303 |
| early_good_margin | met | 103.226 mV (at least 20) at slow_cold; 6 values from 103.23 to 429.96 |
| assert_code7 | met | 2.67122 us (at most 5) at slow_cold trim0=1 trim1=1 trim2=1 trim3=1 trim4=1; 3 values from 2.0989 to 2.6712 |
| function_code7 | met | 0 count (at most 0) at tt trim0=1 trim1=1 trim2=1 trim3=1 trim4=1; 3 values from 0 to 0 |
| stack_settle | met | 0.00193189 mV (at most 1) at slow_cold; 6 values from 2.5212e-05 to 0.0019319 |
| dcc_phase_margin_ranges | met | 82.7244 deg (at least 60) at fast_hot temp=-20 vdd=1.2; 12 values from 82.724 to 98.95 |
| stack_budget | met | 412.926 nA (at most 430) at fast_hot; 3 values from 219.45 to 412.93 |
| model_hysteresis | met | 42.1046 mV (at least 30, at most 60) at fast_hot; 3 values from 42.105 to 44.086 |
| trim_fine_error | met | 1.523 mV (at least -3.8, at most 3.8) at tt sample 2; 10 values from -0.538 to 1.523 |
| trim_fine_error_cold | met | 1.871 mV (at least -3.8, at most 3.8) at tt sample 2; 10 values from -0.368 to 1.871 |
| trim_fine_error_hot | met | -0.879 mV (at least -3.8, at most 3.8) at tt sample 6; 10 values from -0.879 to 0.856 |
| tester_final_error | met | 0.758 mV (at least -3.8, at most 3.8) at tt; 3 values from -0.258 to 0.758 |
| tester_final_error_mismatch | met | 1.05 mV (at least -3.8, at most 3.8) at tt sample 1; 10 values from -0.937 to 1.05 |

Configuration macro, verdict PASS:

| Row | Status | Figure, limit and corner |
|---|---|---|
| macro_function | met | 0 count (at most 0) at tt; 3 values from 0 to 0 |
| macro_release | met | 30.9236 us (at least 20, at most 80) at fast_hot; 9 values from 30.924 to 56.995 |
| macro_low_ramp | met | 0.0230451 % of rail (at most 10) at fast_hot; 6 values from 0.017222 to 0.023045 |
| macro_early_good_margin | met | 97.9227 mV (at least 20) at slow_cold; 6 values from 97.923 to 451.04 |
| corners | met | tt, slow_cold, fast_hot |

<!-- end of results -->

No run of that sign-off stopped with "Timestep too small", and signoff/pending holds no open item.

### Against the run of commit e434fc3

Commit e434fc3 simulated the pair, the stack and the bias from their extractions and the divider, the Schmitt trigger and the delay from their schematics with estimated wire loads; its sign-off recorded no mean or sigma of the untrimmed trip point, so its trip bench was run again at commit e434fc3 (`signoff sim signoff/fujrel.toml trip --samples 10` at the three corners), which gave that sign-off's hysteresis figures to the last digit.

| Figure | e434fc3 | 31e16cb | Moved by |
|---|---|---|---|
| Untrimmed falling trip at code 4, 30 samples: mean, sigma (range) | 1.0760 V, 3.96 mV (1.0672 to 1.0879 V) | 1.0779 V, 5.05 mV (1.0689 to 1.0863 V) | +1.9 mV, +1.09 mV |
| Untrimmed falling trip at code 4 without mismatch, tt / slow_cold / fast_hot | 1.0784 / 1.0776 / 1.0794 V | 1.07856 / 1.07783 / 1.07943 V | +0.16 / +0.23 / +0.03 mV |
| Trimmed error at tt, 10 samples | -4.38 to +4.89 mV | -2.79 to +4.28 mV | |
| Hysteresis at code 4 | 40.31 to 45.02 mV | 40.37 to 45.07 mV | +0.05 mV |
| Hysteresis at code 0 | 46.09 to 50.88 mV | 46.14 to 50.93 mV | +0.05 mV |
| Hysteresis at code 7 | 36.71 to 41.16 mV | 36.76 to 41.20 mV | +0.05 mV |
| Trip-point noise, 10 Hz to 1 MHz | 43.39 to 136.2 uV rms | 43.20 to 133.8 uV rms | -0.2 to -2.3 uV |
| Release after the rising trip, every release row | 30.19 to 63.24 us | 30.47 to 63.75 us | +0.3 to +0.5 us |
| Supply current at tt after release | 1.5176 uA | 1.5184 uA | +0.8 nA |

Without mismatch the trip points moved by 0.03 to 0.23 mV. The 1 Tohm shunts at every node raise the trip by about 0.23 mV at tt by the divider alone (doc/design_notes.md), and the rest of the drawn divider's wiring and switches moves it by a few tenths of a millivolt either way by its ratio rows; the 0.05 mV of added hysteresis most likely comes from the drawn bypass switch and its wires. The mean and sigma over the samples moved more, by 1.9 and 1.1 mV, because each seed now draws other offsets: at tt sample 1 moved by +8.1 mV and sample 2 by +0.9 mV, where the trip without mismatch moved by 0.16 mV. The samples are new draws of the spread rather than the same parts, most likely because the extracted cells change the devices over which each seed's draws fall, and a sigma from ten seeds is uncertain by about a quarter, with the same ten seeds at every corner. These runs do not separate the drawn divider's own share of the spread from a new draw; the ratio rows of the divider alone (divider_ratio_fall and divider_ratio_rise) show its nominal ratios within 377 ppm (0.4 mV). The release grew by about 1 %, most likely from the capacitance that the drawn delay's wiring adds to its 1.6 pF. The noise at fast_hot fell by 2.3 uV, most likely because the drawn Schmitt trigger's input replaced the estimated wire load on OUT2, which sets the comparator's bandwidth; neither cause was isolated by a run. The supply current grew by 0.8 nA, about what the shunts draw (about 1 pA from each of some 1500 nodes). The highest NRST from a 0.4 V rail rose from 0.0075 % to 0.0136 % of the rail, still far under 10 %.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | monitored rail, 1.2 to 1.32 V regulated, and the monitor's own supply |
| VSS | ground | |
| VREF | analog in | 0.6 V reference through 10 kohm, which follows VDD until it reaches 0.6 V |
| FORCE | analog in | divider input in test mode; the tester senses the pin's voltage |
| TCK, TDI | digital in | test-mode key clock and data, tied low in the application |
| TRIM_FUSE[4:0] | digital in | trim fuses; the coarse code is TRIM_FUSE[2:0] xor 100 and the fine setting TRIM_FUSE[4:3], so blank fuses select coarse code 4 with fine 00 (1.080 V); higher coarse codes lower the trip point by 10.9 to 12.4 mV a step and each fine step by about 3.2 mV |
| NRST | digital out | active-low reset, push-pull, 1 pF load |
| TOUT | digital out | comparator decision in test mode (1 = rail good), low otherwise, 1 pF load |

The test-mode logic drives the analog top's TEST_EN and TRIM4..0 through standard-cell buffers. The datasheet describes the key and the test mode.

## Use

The project needs ngspice 45 with XSPICE's d_cosim, Icarus Verilog, OpenVAF, Yosys with OpenROAD and its flow scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and the `signoff` command, which is the project's sign-off tool. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in signoff/pending.

On a fresh machine two commands do all the set-up:

    make cycle      # simulates the extracted macro through the power cycle at tt and writes doc/cycle_tt.png
    make check      # runs the Python tests, builds the layouts and the LEF and runs signoff run on every configuration in signoff/

Both install the Python packages into a virtual environment under build/venv, made from the kit tools' Python ($PYTHON_EXE, which has the klayout module). .ci/run runs `make cycle`, then `make check`, as a new user would. Other targets run outside CI: `make crossings` runs each block's shortest bench and the noise bench at seven crossings outside the three corners, with all six cells extracted as in the sign-off, judges the rows of benches/crossings.toml (noise and pair_cascode_margin) there, and records the results, failures too, in runs/crossings.txt. `make blocks CORNER=slow_cold` runs the block benches at one corner on the schematics. `make gds` builds the layouts and the LEF alone, and `make pictures` renders doc/layout from them. `make stack-ac` runs the stack's AC response with the loop closed and with M3's gate held, and `make cf-sweep` the loop's phase margin against Cf, both at the three corners on the schematics without wire loads; they record their results, failures too, in runs/. `make tables` rebuilds the gm/ID and delay tables in tables/. `make model-noise`, `make model-temp` and `make model-immunity` run the model's long records (a slow ramp with the rail noise added, every trim code over temperature, and the depth of a rail dip that asserts NRST against its length, with three points on transistors) into runs/. With `SCHEMATIC=1` they run every cell's schematic, and the record's first line says so. `make logic` and `make flow` run the logic's Icarus bench and its OpenROAD flow alone. `make datasheet-runs` then `make datasheet` redraw the datasheet's plots.

![VDD, NRST and BAD, then the timing capacitor and BIAS_OK, through the power cycle at tt](doc/cycle_tt.png)

The plot comes from `make cycle` in the clean-clone run of commit 1d83dcd, on the extraction of the whole macro.

## Verification

`signoff run signoff/fujrel.toml` runs every bench at tt (1.2 V, 27 C), slow_cold (ss, 1.2 V, -20 C, high R and C) and fast_hot (ff, 1.32 V, 85 C, low R and C), with ten fixed mismatch samples where a row asks for them, and holds each figure to the specification's limits. The benches are plain ngspice decks in benches/, except the command benches model, logic, flow, trim, tester and supply. Every simulation uses rshunt=1e12 (1 Tohm from every node to ground), because the extraction leaves each resistor body on a node of its own tied to ground through 1e15 ohm, and those nodes held the time step down. The power-cycle, slow-ramp, brown-out, test-mode power-down, settling and supply benches take a largest time step of 1 us; the benches that read a trip point on a slow ramp (trip, trim, tester and the model bench's transistor runs) keep 100 ns (doc/design_notes.md). They feed the rail, VREF and every input through a real source impedance with real edges, and load NRST and TOUT with 1 pF.

| Bench | What it runs | Figures |
|---|---|---|
| trip | a slow ramp down through the falling trip window of one code, placed by the code's nominal trip point, up to its decision, then a slow ramp up placed 20 to 75 mV above the fall that it measured, up to 10 us past its decision, read by fujrel/trip.py | fall_v, rise_v, hyst_mv |
| trim | the falling trip point at mid code, then at each coarse code that mid code's trip scaled by the ratios puts within 12.5 mV of 1.080 V, then at the fine settings of the coarse code just above 1.080 V that its trip puts within 3.5 mV, each in a slot of one transient a sample that starts 1 us after the decision before it; the measured code nearest 1.080 V among the coarse codes (error_mv) and among all (fine_error_mv), and the latter at -20 and 85 C (fujrel/trim.py) | error_mv, code, fine_error_mv, fine_code, fine_error_cold_mv, fine_error_hot_mv |
| noise | balance found by a DC sweep of the rail with the hysteresis held at GOOD, the drain-source voltages of the pair's cascodes there, then .noise over 10 Hz to 1 MHz | rail_uv, dc_gain_db, gain_peak_db, cascode_margin_mv |
| loop | loop gain of the dc-control loop at that balance, opened at M3's gate | pm_deg, crossover_hz |
| cycle | 10 us ramp, release, 1.0 V step with a 1 us edge, recovery, 1 us collapse, 10 us off, second ramp, then a drop to 1.00 V and a 0.5 mV/us rise from 1.06 V that finds the rising trip point, measured by fujrel/cycle.py | rise_v, assert_us, release_us, decision_lag_us, nrst_peak_pct, bias_start_v, early_good_margin_mv, errors |
| slowramp | 1 ms ramp from 0 V, then the same slow rise | rise_v, release_us, nrst_peak_pct, bias_start_v, early_good_margin_mv |
| tester | the tester procedure with the logic co-simulated through d_cosim (fujrel/tester.py): power-up with the logic's test flag at 0, then at a 1.2 V supply the key and a FORCE sweep at coarse 4 with fine 00, the coarse code just above 1.080 V and the fine setting nearest it, each chosen by the ratios and swept on FORCE, the measured code nearest 1.080 V fused, the exit, then a rail sweep at the fused code | error_mv, final_error_mv, code, exit_edges, steps_failed, powerup_nrst_pct |
| supply | supply current after release, held at 1.0 V, and in test mode below the trip, and each block's share, read by ngspice's .probe at each block's supply terminal after fujrel/supply.py has placed the blocks of the top and the core, as their netlists hold them, at the deck's top level | idle_ua, bad_ua, test_ua, idle_BLOCK_na, held_BLOCK_na |
| brownout | rail held at 1.0 to 0.4 V in 0.1 V steps, each entered from the full rail | errors, nrst_peak_pct |
| testdown | power-up with the logic's test flag at 1, the key, a power-down in test mode, then a second ramp, with the logic co-simulated | powerup_nrst_pct, nrst_peak_pct, cap_mv |
| settle | rail held at the supply (GOOD) and at 1.0 V (BAD), MID over the last 20 us of each hold | mid_pp_mv |
| model | the divider, the core and the delay alone give the model's parameters (fujrel/model.py), then the model and the transistors run through the same slow ramp at code 4 | trip_error_mv, hyst_mv, release_us |
| logic | the logic's self-checking Icarus bench around a behavioural monitor, with a reset test that fails on any unknown output (benches/logic_tb.sv) | failures |
| flow | the logic through the stock OpenROAD flow for ihp-sg13g2 at a 10 MHz TCK, timed at the slow and fast corners with a 5 % derate (fujrel/flow.py, flow/) | setup_slack_ns, hold_slack_ns, violations |

`signoff run signoff/core.toml` judges the six drawn cells alone at the same corners: divider_taps (the ratio at code 4 with BAD low and high against its unit counts, with the wires' resistance extracted), core_pair (gain from TAP to OUT1 with OUT1 at the stack's threshold), core_stack (the loop's margin on the stack alone, opened between LOOP and GATE3 with OUT1 fed through 10 Mohm), core_bias (one NBIAS unit's current after a 10 us ramp), schmitt_levels (the two thresholds on OUT2 on a slow triangle) and cell_delay (the release from BAD's fall with PBIAS from a 100 nA bench unit). `signoff run signoff/macro.toml` judges the drawn macro with its LEF, and runs the cycle bench on the extraction of the whole macro at the three corners.

The release is counted from the rail's crossing of the rising trip point, which each power-cycle run measures on its own slow rise, so the comparator's lag at power-up (decision_lag_us) counts against the release. early_good_margin_mv is the rail at which BIAS_OK rises less the top of any band in which BAD reads GOOD before the rail reaches the trip, so that the release cannot start early. A figure that cannot be found is printed as nan, so that its row fails. Open items, with their reasons, are in signoff/pending. The findings of the design review and the bench that covers each are in doc/design_review.rst, and the failures met during design in doc/design_notes.md.
