# Fujrel

Fujrel is a brown-out and power-on-reset monitor for the 1.2 V core rail of a battery-powered wearable on IHP SG13G2. It holds the active-low reset NRST while the rail is below its trip point, which is trimmed to 1.08 V on the falling edge, and releases NRST 20 to 80 us after the rail has risen past the rising trip point. A test mode lets a production tester sweep a force pin in place of the rail, so that the trip point can be measured and trimmed without collapsing the chip's own supply. Every circuit is hand-written SPICE on sg13_lv devices and runs in ngspice with the PDK's models. The test-mode logic is SystemVerilog, and a Verilog-A model of the whole monitor carries the records that are too long for transistors. The user guide is the [datasheet](doc/datasheet.md), and the [tester procedure](doc/tester_procedure.md) tells a production tester how to trim the part.

The comparator amplifies with a stacked three-transistor gain stage and its dc-control loop, after the "three-transistor" high-gain amplifier in SSCS Circuit Analysis and Design Contest: The Winners of the 2022 Edition (IEEE Solid-State Circuits Magazine). Two stacked NMOS devices, M1 and M2, share the gate OUT1. An injector M3 feeds their midpoint MID, and a slow loop regulates MID so that M1 stays saturated. Above the loop's crossover M3's gate is held by Cf, and both devices amplify in one branch.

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
     │TRIM[2:0]  │TEST_EN          └──── NBIAS, PBIAS from bias (beta multiplier) ─┴───────┘
 ┌───┴───────────┴─────┐
 │ test logic (SV)     │◄── TCK, TDI, TRIM_FUSE[2:0], and NRST as its reset
 └─────────────────────┘
```

The comparator core is the pair, the stack and the bias (circuits/fujrel_core.spice). The top (circuits/fujrel_top.spice) adds the divider, the Schmitt trigger and the release delay. Each leaf block is one file in circuits/, the test-mode logic is rtl/fujrel_test.sv, and the model is model/fujrel.va. Every block is drawn, and the six cells are placed as one macro, fujrel_top, with its pins at its edge, a LEF abstract and an xschem symbol (circuits/fujrel_top.sym). Every simulation of the monitor runs on the extracted layouts.

The divider is 171 equal rhigh units of 14.0 kohm. Codes 0 to 7 tap 91 to 98 units above VSS, so code 4 falls at 0.6 x 171 / 95 = 1.080 V, and the bottom 7 units, bypassed while BAD, give 34 to 44 mV of hysteresis by the ratios. The eight codes bring any untrimmed trip point from 1.04 to 1.12 V within 5.9 mV of 1.080 V by the ratios (tests/test_trim.py).

## Current budget

Measured by the supply bench at tt after release in the sign-off run of commit 6278e47, with the pair, the stack and the bias extracted (each block fed through its own ammeter).

| Block | Budget | Measured |
|---|---|---|
| divider | 0.50 uA | 0.503 uA |
| pair | 0.53 uA | 0.520 uA |
| stack | 0.40 uA | 0.137 uA (0.299 uA while BAD) |
| bias | 0.37 uA | 0.356 uA |
| Schmitt trigger and delay | 0.20 uA | 0.002 uA |
| total | 2.00 uA | 1.518 uA, against the limit of 4 uA |

The pair takes 0.03 uA of the bias's share, because its cascoded inputs raise the tail node and the tail units carry about 4 % more than their mirror.

## Layout

![The macro fujrel_top, rendered from its GDS by scripts/render_layout.py](doc/layout/fujrel_top.png)

The macro measures 388.9 um by 186.5 um (0.0725 mm2). layout/core.py draws the pair, the stack and the bias, and layout/divider.py, layout/schmitt.py and layout/delay.py draw the other three cells, each from the kit's PCells with straight tracks of its own. layout/macro.py places the six cells and joins them, and layout/lef.py writes the macro's LEF abstract from its drawn pins. `make gds` writes every cell and the macro to build/gds and the LEF to build/lef/fujrel_top.lef. scripts/render_layout.py renders the pictures in doc/layout from the GDS with the kit's layer colours.

The divider, the Schmitt trigger and the delay stand mirrored in the left column with their ports facing one channel of Metal3 trunks, and the pair and the stack face the same channel from the right, so that TAP, OUT2 and BAD stay short. The bias has a channel of its own. Metal4 tracks run from each trunk to its ports and join the two channels under the cells, and VDD and VSS run as 2 um trunks and tracks. In the shared channel the rails lie between the digital trunks (BAD, TRIM2..0, TEST_EN, NRST, TOUT) and the analog ones (TAP, VREF). The analog pins (VREF, FORCE) are on the south edge, and the digital pins and the supplies on the north edge.

| Cell | Size | Matching and placement |
|---|---|---|
| divider | 101.0 x 81.9 um | 171 rhigh units in three rows of 57 at a 1.4 um pitch, a dummy at each end of every row, the hysteresis segment and the tap units inside the middle row, each tap gate above its unit, the VDD and FORCE switches side by side in one orientation |
| pair | 104.7 x 70.0 um | input pair and cascodes, mirror and self-cascodes in common-centroid rows with dummies at both ends |
| stack | 101.2 x 96.9 um | M3, M1 and M2 one above the other, the sense PMOS over their NMOS fold with MID and the sense nets rising among their devices, Cf with its rsil (four units of 25 um, a dummy at each end) under the fold |
| bias | 136.6 x 158.5 um | the 1 to 4 pair as a centroid row (dummy, A A B A A, dummy), 18 rppd units in one row with a dummy at each end |
| Schmitt trigger | 30.7 x 41.7 um | one PMOS row over one NMOS row, BAD on one spine beside VDD and away from TOUT |
| delay | 45.5 x 59.8 um | the charge mirror's four units in one row between dummies, the 1.6 pF cap_cmim over the logic rows with the clear switches at the end of the NMOS row under its plate |

signoff/core.toml judges the DRC, LVS and extraction of every cell and one or two rows of each cell alone. signoff/macro.toml judges the macro's DRC, LVS (the top's schematic includes its children), extraction and LEF, and runs the power cycle on the extraction of the whole macro. A planted fault crosses the TRIM1 and TRIM0 tracks between the pins and the divider, and LVS catches it.

## Results

<!-- results: generated by scripts/results_table.py, do not edit by hand -->

Figures of the sign-off run of commit e434fc3 in a clean clone (.ci/run on 8 cores, 23.7 minutes). In every row that simulates the monitor, the pair, the stack and the bias are simulated from their extracted layouts and the other blocks from their schematics. The logic rows come from Icarus and the OpenROAD flow, and model_agreement and model_hysteresis from the Verilog-A model.

Configuration fujrel, verdict PASS:

| Row | Status | Figure, limit and corner |
|---|---|---|
| trip_fall_untrimmed | met | 1.067155 V (at least 1.04, at most 1.12) at slow_cold sample 4; 30 values from 1.0672 to 1.0879 |
| trip_fall_trimmed | met | 4.89 mV (at least -12, at most 12) at tt sample 9; 10 values from -4.38 to 4.89 |
| hysteresis | met | 40.3132 mV (at least 30, at most 60) at fast_hot; 3 values from 40.313 to 45.024 |
| noise | met | 136.177 uV rms (at most 300) at fast_hot; 3 values from 43.39 to 136.18 |
| assert | met | 2.09145 us (at most 5) at slow_cold; 3 values from 1.6817 to 2.0915 |
| low_ramp_10u | met | 0.00749116 % of rail (at most 10) at fast_hot; 6 values from 0.0033367 to 0.0074912 |
| release_ramp_10u | met | 31.9644 us (at least 20, at most 80) at fast_hot; 9 values from 31.964 to 58.794 |
| low_ramp_1m | met | 0.00435002 % of rail (at most 10) at fast_hot; 3 values from 5.0106e-05 to 0.00435 |
| release_ramp_1m | met | 30.4791 us (at least 20, at most 80) at fast_hot; 3 values from 30.479 to 60.428 |
| tester_match | met | 1.061 mV (at least -3, at most 3) at tt; 3 values from 1.026 to 1.061 |
| supply_current | met | 1.5176 uA (at most 4) at tt |
| dcc_phase_margin | met | 94.5804 deg (at least 60) at tt; 3 values from 94.58 to 103.19 |
| bias_startup_10u | met | 0.69759 V (at most 0.9) at slow_cold; 6 values from 0.42742 to 0.69759 |
| bias_startup_1m | met | 0.606345 V (at most 0.9) at slow_cold; 3 values from 0.50025 to 0.60635 |
| function_typical | met | 0 count (at most 0) at tt |
| function_corners | met | 0 count (at most 0) at tt; 3 values from 0 to 0 |
| model_agreement | met | 0.284458 mV (at least -5, at most 5) at slow_cold; 3 values from 0.22657 to 0.28446 |
| logic_bench | met | 0 count (at most 0) at tt |
| logic_setup_slack | met | 8.8512 ns (at least 0) at tt |
| logic_hold_slack | met | 0.1336 ns (at least 0) at tt |
| logic_route | met | 0 count (at most 0) at tt |
| deep_brownout | met | 0 count (at most 0) at tt; 3 values from 0 to 0 |
| testmode_powerdown_nrst | met | 0.00747097 % of rail (at most 10) at fast_hot; 3 values from 0.0048084 to 0.007471 |
| testmode_powerdown_cap | met | 6.6627 mV (at most 60) at slow_cold; 3 values from 4.5222 to 6.6627 |
| low_ramp_test_flag_set | met | 0.00749782 % of rail (at most 10) at fast_hot; 3 values from 0.003342 to 0.0074978 |
| low_ramp_test_flag_clear | met | 0.0072143 % of rail (at most 10) at fast_hot; 3 values from 0.0033146 to 0.0072143 |
| tester_exit_edges | met | 0 count (at most 0) at tt; 3 values from 0 to 0 |
| tester_steps | met | 0 count (at most 0) at tt; 3 values from 0 to 0 |
| release_rail_span | met | 30.1874 us (at least 20, at most 80) at fast_hot vdd=1.2; 18 values from 30.187 to 63.238 |
| hysteresis_code0 | met | 50.8823 mV (at least 30, at most 60) at slow_cold trim0=0 trim1=0 trim2=0; 3 values from 46.086 to 50.882 |
| hysteresis_code7 | met | 36.7084 mV (at least 30, at most 60) at fast_hot trim0=1 trim1=1 trim2=1; 3 values from 36.708 to 41.157 |
| hysteresis_mismatch | met | 41.1712 mV (at least 30, at most 60) at tt sample 1; 10 values from 41.171 to 44.789 |
| tester_match_mismatch | met | 1.139 mV (at least -3, at most 3) at tt sample 5; 10 values from 0.999 to 1.139 |
| early_good_margin | met | 200.479 mV (at least 20) at slow_cold; 6 values from 200.48 to 308.02 |
| assert_code7 | met | 2.58255 us (at most 5) at slow_cold trim0=1 trim1=1 trim2=1; 3 values from 1.9792 to 2.5825 |
| function_code7 | met | 0 count (at most 0) at tt trim0=1 trim1=1 trim2=1; 3 values from 0 to 0 |
| stack_settle | met | 0.00312873 mV (at most 1) at slow_cold; 6 values from 3.4745e-06 to 0.0031287 |
| dcc_phase_margin_ranges | met | 80.4119 deg (at least 60) at fast_hot temp=-20 vdd=1.2; 12 values from 80.412 to 103.19 |
| model_hysteresis | met | 39.4935 mV (at least 30, at most 60) at fast_hot; 3 values from 39.493 to 44.364 |

Configuration core, verdict PASS:

| Row | Status | Figure, limit and corner |
|---|---|---|
| pair_gain | met | 22.59784 dB (at least 20) at fast_hot; 3 values from 22.598 to 40.473 |
| bias_branch_current | met | 90.8519 nA (at least 70, at most 250) at slow_cold; 3 values from 90.852 to 171.37 |
| stack_phase_margin | met | 84.5119 deg (at least 65) at tt; 3 values from 84.512 to 100.43 |
| corners | met | tt, slow_cold, fast_hot |

<!-- end of results -->

No run of that sign-off stopped with "Timestep too small", and signoff/pending holds no open item.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | monitored rail, 1.2 to 1.32 V regulated, and the monitor's own supply |
| VSS | ground | |
| VREF | analog in | 0.6 V reference through 10 kohm, which follows VDD until it reaches 0.6 V |
| FORCE | analog in | divider input in test mode; the tester senses the pin's voltage |
| TCK, TDI | digital in | test-mode key clock and data, tied low in the application |
| TRIM_FUSE[2:0] | digital in | trim fuses; the code is TRIM_FUSE xor 100, so blank fuses select mid code 4 (1.080 V), and higher codes lower the trip point by 10.9 to 12.4 mV a step |
| NRST | digital out | active-low reset, push-pull, 1 pF load |
| TOUT | digital out | comparator decision in test mode (1 = rail good), low otherwise, 1 pF load |

The test-mode logic drives the analog top's TEST_EN and TRIM2..0 through standard-cell buffers. The datasheet describes the key and the test mode.

## Use

The project needs ngspice 45 with XSPICE's d_cosim, Icarus Verilog, OpenVAF, Yosys with OpenROAD and its flow scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and the `signoff` command, which is the project's sign-off tool. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in signoff/pending.

On a fresh machine two commands do all the set-up:

    make cycle      # simulates the extracted macro through the power cycle at tt and writes doc/cycle_tt.png
    make check      # runs the Python tests, builds the layouts and the LEF and runs signoff run on every configuration in signoff/

Both install the Python packages into a virtual environment under build/venv, made from the kit tools' Python ($PYTHON_EXE, which has the klayout module). .ci/run runs `make cycle`, then `make check`, as a new user would. Other targets run outside CI: `make crossings` runs each block's shortest bench at seven crossings outside the three corners, with all six cells extracted as in the sign-off, and records the results, failures too, in runs/crossings.txt. `make blocks CORNER=slow_cold` runs the block benches at one corner on the schematics. `make gds` builds the layouts and the LEF alone, and `make pictures` renders doc/layout from them. `make stack-ac` runs the stack's AC response with the loop closed and with M3's gate held, and `make cf-sweep` the loop's phase margin against Cf, both at the three corners on the schematics without wire loads; they record their results, failures too, in runs/. `make tables` rebuilds the gm/ID and delay tables in tables/. `make model-noise`, `make model-temp` and `make model-immunity` run the model's long records (a slow ramp with the rail noise added, every trim code over temperature, and the depth of a rail dip that asserts NRST against its length, with three points on transistors) into runs/. `make logic` and `make flow` run the logic's Icarus bench and its OpenROAD flow alone. `make datasheet-runs` then `make datasheet` redraw the datasheet's plots.

![VDD, NRST and BAD, then the timing capacitor and BIAS_OK, through the power cycle at tt](doc/cycle_tt.png)

The plot comes from `make cycle` at commit 6278e47, with the pair, the stack and the bias extracted.

## Verification

`signoff run signoff/fujrel.toml` runs every bench at tt (1.2 V, 27 C), slow_cold (ss, 1.2 V, -20 C, high R and C) and fast_hot (ff, 1.32 V, 85 C, low R and C), with ten fixed mismatch samples where a row asks for them, and holds each figure to the specification's limits. The benches are plain ngspice decks in benches/, except the command benches model, logic, flow, trim and supply. Every simulation uses rshunt=1e12 (1 Tohm from every node to ground), because the extraction leaves each resistor body on a node of its own tied to ground through 1e15 ohm, and those nodes held the time step down (doc/design_notes.md). They feed the rail, VREF and every input through a real source impedance with real edges, and load NRST and TOUT with 1 pF.

| Bench | What it runs | Figures |
|---|---|---|
| trip | slow ramps down and up through the trip windows of one code, placed by the code's nominal trip point, measured by fujrel/trip.py | fall_v, rise_v, hyst_mv |
| trim | the falling trip point at mid code, then at each code that mid code's trip scaled by the ratios puts within 12.5 mV (one step) of 1.080 V, in one ngspice process a sample, and the measured code nearest 1.080 V (fujrel/trim.py) | error_mv, code |
| noise | balance found by a DC sweep of the rail with the hysteresis held at GOOD, then .noise over 10 Hz to 1 MHz | rail_uv, dc_gain_db, gain_peak_db |
| loop | loop gain of the dc-control loop at that balance, opened at M3's gate | pm_deg, crossover_hz |
| cycle | 10 us ramp, release, 1.0 V step with a 1 us edge, recovery, 1 us collapse, 10 us off, second ramp, then a drop to 1.00 V and a 0.5 mV/us rise from 1.06 V that finds the rising trip point, measured by fujrel/cycle.py | rise_v, assert_us, release_us, decision_lag_us, nrst_peak_pct, bias_start_v, early_good_margin_mv, errors |
| slowramp | 1 ms ramp from 0 V, then the same slow rise | rise_v, release_us, nrst_peak_pct, bias_start_v, early_good_margin_mv |
| tester | the tester procedure with the logic co-simulated through d_cosim: power-up with the logic's test flag at 0, the key, code 4 and code 5 swept on FORCE at a 1.2 V supply, the exit, then a rail sweep read at the pin | error_mv, exit_edges, steps_failed, powerup_nrst_pct |
| supply | supply current after release, held at 1.0 V, and in test mode below the trip, and each block's share, read by ngspice's .probe at each block's supply terminal after fujrel/supply.py has placed the blocks of the top and the core, as their netlists hold them, at the deck's top level | idle_ua, bad_ua, test_ua, idle_BLOCK_na, held_BLOCK_na |
| brownout | rail held at 1.0 to 0.4 V in 0.1 V steps, each entered from the full rail | errors, nrst_peak_pct |
| testdown | power-up with the logic's test flag at 1, the key, a power-down in test mode, then a second ramp, with the logic co-simulated | powerup_nrst_pct, nrst_peak_pct, cap_mv |
| settle | rail held at the supply (GOOD) and at 1.0 V (BAD), MID over the last 20 us of each hold | mid_pp_mv |
| model | the divider, the core and the delay alone give the model's parameters (fujrel/model.py), then the model and the transistors run through the same slow ramp at code 4 | trip_error_mv, hyst_mv, release_us |
| logic | the logic's self-checking Icarus bench around a behavioural monitor, with a reset test that fails on any unknown output (benches/logic_tb.sv) | failures |
| flow | the logic through the stock OpenROAD flow for ihp-sg13g2 at a 10 MHz TCK, timed at the slow and fast corners with a 5 % derate (fujrel/flow.py, flow/) | setup_slack_ns, hold_slack_ns, violations |

`signoff run signoff/core.toml` judges the six drawn cells alone at the same corners: divider_taps (the ratio at code 4 with BAD low and high against its unit counts, with the wires' resistance extracted), core_pair (gain from TAP to OUT1 with OUT1 at the stack's threshold), core_stack (the loop's margin on the stack alone, opened between LOOP and GATE3 with OUT1 fed through 10 Mohm), core_bias (one NBIAS unit's current after a 10 us ramp), schmitt_levels (the two thresholds on OUT2 on a slow triangle) and cell_delay (the release from BAD's fall with PBIAS from a 100 nA bench unit). `signoff run signoff/macro.toml` judges the drawn macro with its LEF, and runs the cycle bench on the extraction of the whole macro at the three corners.

The release is counted from the rail's crossing of the rising trip point, which each power-cycle run measures on its own slow rise, so the comparator's lag at power-up (decision_lag_us) counts against the release. early_good_margin_mv is the rail at which BIAS_OK rises less the top of any band in which BAD reads GOOD before the rail reaches the trip, so that the release cannot start early. A figure that cannot be found is printed as nan, so that its row fails. Open items, with their reasons, are in signoff/pending. The findings of the design review and the bench that covers each are in doc/design_review.rst, and the failures met during design in doc/design_notes.md.
