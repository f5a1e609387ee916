Fujrel tester procedure with the test-mode logic, force-pin sweep against a rail sweep
.include ../circuits/fujrel_top.spice
.include monitor_logic.spice

* tester supply is 1.2 V whatever the corner's rail
.param tester={1.2 + 0}
.param logic_high={1.2 + 0}
.csparam tester={tester}

* logic powers up with its test flag clear
.model fujrel_logic d_cosim(simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/cosim/fujrel_test_cosim.vvp" "+test_flag=0"]
+ lib_args=["libvvp" "/usr/local/lib/ngspice/ivlng" "vvp.log"])

* power-up, code 4 sweep, return, code 5 sweep, return, exit at 900 us, then the rail sweep at code 4
Vforce force_source 0 PWL(0 0 10u {tester} 110u {tester} 120u 1.15 600u 1.03 610u {tester}
+ 630u {tester} 640u 1.10 880u 1.04 890u {tester})
Vrail rail 0 PWL(0 0 10u {tester} 960u {tester} 970u {vdd} 1020u {vdd} 1030u 1.15 1510u 1.03)
Bhalf half 0 V = v(vdd) / 2

* tester clock and data, built below from the key bursts
Vtck tck_source 0 PWL(0 0 1u 0)
Vtdi tdi_source 0 PWL(0 0 1u 0)

.control
* list the key bursts by start, word and length
* The key 16'hA5C3 goes first, LSB first, then three code bits. The exit is the key's complement.
let key = 42435
compose starts values 100u 620u 900u
compose words values 0 0 0
let words[0] = key + 4 * 65536
let words[1] = key + 5 * 65536
let words[2] = 65535 - key
compose lengths values 19 19 16

* build TCK and TDI at 10 MHz
source $ROOT/benches/key_bursts.ngs

save v(vdd) v(force) v(tout) v(half) v(nrst) v(xdut.bad) v(test_en) v(trim2) v(trim1) v(trim0)
tran 20n 1520u 0 100n

* read nRST from a 0.4 V rail up to the earliest allowed release
meas tran ramp_low when v(vdd)=0.4 rise=1
meas tran ramp_trip when v(vdd)=1.07 rise=1
let share = v(nrst) / (v(vdd) + 1e-6)
let until = ramp_trip + 20u
meas tran nrst_peak max share from=$&ramp_low to=$&until
let powerup_nrst_pct = 100 * nrst_peak
echo "powerup_nrst_pct = $&powerup_nrst_pct"

* read back test mode and the codes loaded
meas tran test_on find v(test_en) at=300u
meas tran code2 find v(trim2) at=300u
meas tran code1 find v(trim1) at=300u
meas tran code0 find v(trim0) at=300u
let first_code = (code2 gt 0.6) * 4 + (code1 gt 0.6) * 2 + (code0 gt 0.6)
meas tran second2 find v(trim2) at=700u
meas tran second1 find v(trim1) at=700u
meas tran second0 find v(trim0) at=700u
let second_code = (second2 gt 0.6) * 4 + (second1 gt 0.6) * 2 + (second0 gt 0.6)
let test_mode = test_on gt 0.6
echo "test_mode = $&test_mode"
echo "first_code = $&first_code"
echo "second_code = $&second_code"

* find the force-pin trips at codes 4 and 5
meas tran force_decision when v(tout)=v(half) fall=1 td=110u
meas tran force_trip find v(force) at=$&force_decision
meas tran second_decision when v(tout)=v(half) fall=1 td=630u
meas tran second_trip find v(force) at=$&second_decision
let code_step_mv = 1e3 * (force_trip - second_trip)
echo "code_step_mv = $&code_step_mv"

* check TOUT good before the code change and before the exit
meas tran tout_rekey find v(tout) at=619u
meas tran tout_exit find v(tout) at=899u
let good_before_change = tout_rekey gt 0.6
let good_before_exit = tout_exit gt 0.6
echo "good_before_change = $&good_before_change"
echo "good_before_exit = $&good_before_exit"

* count nRST edges from the exit key to the start of the rail sweep
let samples = length(time)
let nrst_high = v(nrst) gt v(half)
let inside = (time ge 900u) and (time le 1030u)
let changes = abs(nrst_high[1, samples - 1] - nrst_high[0, samples - 2]) * inside[1, samples - 1]
let exit_edges = floor(mean(changes) * (samples - 1) + 0.5)
meas tran test_after find v(test_en) at=910u
let test_after_exit = test_after gt 0.6
echo "exit_edges = $&exit_edges"
echo "test_after_exit = $&test_after_exit"

* count the procedure's steps that went wrong
let steps_failed = (1 - test_mode) + (first_code ne 4) + (second_code ne 5) + (1 - good_before_change) + (1 - good_before_exit) + test_after_exit
echo "steps_failed = $&steps_failed"

* compare with the rail sweep at the blank-fuse code 4
meas tran rail_decision when v(xdut.bad)=v(half) rise=1 td=1030u
meas tran rail_trip find v(vdd) at=$&rail_decision
let error = 1e3 * (force_trip - rail_trip)
echo "error_mv = $&error"
.endc
.end
