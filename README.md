# Fujrel

Fujrel is a brown-out and power-on-reset monitor for the 1.2 V core rail of a battery-powered wearable on IHP SG13G2. It holds the active-low reset NRST while the rail is below its trip point, which is trimmed to 1.08 V on the falling edge, and releases NRST 20 to 80 us after the rail has risen past the rising trip point. A test mode lets a production tester sweep a force pin in place of the rail, so that the trip point can be measured and trimmed without collapsing the chip's own supply. Every circuit is hand-written SPICE on sg13_lv devices and runs in ngspice with the PDK's models.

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
```

The comparator core is the pair, the stack and the bias (circuits/fujrel_core.spice). The top (circuits/fujrel_top.spice) adds the divider, the Schmitt trigger and the release delay. Each leaf block is one file in circuits/ and carries its own estimated wire loads.

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | monitored rail, 1.2 to 1.32 V regulated, and the monitor's own supply |
| VSS | ground | |
| VREF | analog in | 0.6 V reference through 10 kohm, which follows VDD until it reaches 0.6 V |
| FORCE | analog in | divider input in test mode; the tester senses the pin's voltage |
| TEST_EN | digital in | test mode, active high; driven by the test logic once it exists |
| TRIM2, TRIM1, TRIM0 | digital in | trim code, 100 is mid code 4 (1.080 V); higher codes lower the trip point by about 8 mV a step |
| NRST | digital out | active-low reset, push-pull, 1 pF load |
| TOUT | digital out | comparator decision in test mode (1 = rail good), low otherwise, 1 pF load |

## Use

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and the `signoff` command, which is the project's sign-off tool. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in signoff/pending.

On a fresh machine two commands do all the set-up:

    make cycle      # simulates the whole monitor through the power cycle at tt and writes doc/cycle_tt.png
    make check      # runs the Python tests and signoff run on every configuration in signoff/

`make check` is the command that CI runs (.ci/run). Other targets run outside CI: `make blocks CORNER=slow_cold` runs the block benches at one corner. `make stack-ac` runs the stack's AC response with the loop closed and with M3's gate held, and `make cf-sweep` the loop's phase margin against Cf, both at the three corners; they record their results, failures too, in runs/. `make tables` rebuilds the gm/ID and delay tables in tables/.

![VDD and NRST through the power cycle at tt](doc/cycle_tt.png)

## Verification

`signoff run signoff/fujrel.toml` runs every bench at tt (1.2 V, 27 C), slow_cold (ss, 1.2 V, -20 C, high R and C) and fast_hot (ff, 1.32 V, 85 C, low R and C), with ten fixed mismatch samples where a row asks for them, and holds each figure to the specification's limits. The benches are plain ngspice decks in benches/. They feed the rail, VREF and every input through a real source impedance with real edges, and load NRST and TOUT with 1 pF.

| Bench | What it runs | Figures |
|---|---|---|
| trip | slow ramps down and up through both trip windows at code 4, measured by fujrel/trip.py | fall_v, rise_v, hyst_mv |
| trim | the falling trip point at all eight codes in one ngspice process a sample, and the code nearest 1.080 V (fujrel/trim.py) | error_mv, code |
| noise | balance found by a DC sweep of the rail with the hysteresis held at GOOD, then .noise over 10 Hz to 1 MHz | rail_uv, dc_gain_db, gain_peak_db |
| loop | loop gain of the dc-control loop at that balance, opened at M3's gate | pm_deg, crossover_hz |
| cycle | 10 us ramp, release, 1.0 V step with a 1 us edge, recovery, 1 us collapse, 10 us off, second ramp, measured by fujrel/cycle.py | assert_us, release_us, nrst_peak_pct, bias_start_v, errors |
| slowramp | 1 ms ramp from 0 V | release_us, nrst_peak_pct, bias_start_v |
| tester | FORCE sweep in test mode at a 1.2 V supply against a rail sweep, both read at the pin | error_mv |
| supply | supply current after release, held at 1.0 V, and in test mode below the trip | idle_ua, bad_ua, test_ua |
| brownout | rail held at 1.0 to 0.4 V in 0.1 V steps, each entered from the full rail | errors, nrst_peak_pct |
| testdown | power-down in test mode, then a second ramp | nrst_peak_pct, cap_mv |

The figures of the power cycle use the comparator's own rising decision (BAD falling through half the rail) as the rising trip. A figure that cannot be found is printed as nan, so that its row fails. Open items, with their reasons, are in signoff/pending. The findings of the design review and the bench that covers each are in doc/design_review.rst, and the failures met during design in doc/design_notes.md.
