Fujrel power-down in test mode and the next ramp, with the test-mode logic
.include ../circuits/fujrel_top.spice
.include monitor_logic.spice

.param tester={vdd}
.param logic_high={vdd}
.csparam tester={tester}

* logic powers up with its test flag set
* Icarus keeps the flag through the collapse, since the logic takes no reset below its supply threshold,
* so the second ramp starts in test mode too.
.model fujrel_logic d_cosim(simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/cosim/fujrel_test_cosim.vvp" "+test_flag=1"]
+ lib_args=["libvvp" "/usr/local/lib/ngspice/ivlng" "vvp.log"])

* key at 100 us, test mode through a release, a 1 us collapse, 10 us off and a second ramp
Vforce force_source 0 PWL(0 0 10u {vdd} 320u {vdd} 321u 0 331u 0 341u {vdd})
Vrail rail 0 PWL(0 0 10u {vdd} 320u {vdd} 321u 0 331u 0 341u {vdd} 360u {vdd})
Bhalf half 0 V = v(vdd) / 2

* tester clock and data, built below from the key
Vtck tck_source 0 PWL(0 0 1u 0)
Vtdi tdi_source 0 PWL(0 0 1u 0)

.control
* shift the key 16'hA5C3 at 100 us, LSB first, at 10 MHz
* The second burst is empty, because ngspice cannot index a vector of one element.
compose starts values 100u 0
compose words values 42435 0
compose lengths values 16 0
source $ROOT/benches/key_bursts.ngs

save v(vdd) v(nrst) v(half) v(test_en) v(xdut.xdelay.cap)
tran 20n 360u 0 1u

* read nRST from a 0.4 V rail up to the earliest allowed release, first ramp
meas tran first_low when v(vdd)=0.4 rise=1
meas tran first_trip when v(vdd)=1.07 rise=1
let share = v(nrst) / (v(vdd) + 1e-6)
let until = first_trip + 20u
meas tran first_peak max share from=$&first_low to=$&until
let powerup_nrst_pct = 100 * first_peak
echo "powerup_nrst_pct = $&powerup_nrst_pct"

* find the rail at which the reset clears the test flag on each ramp
meas tran first_clear when v(test_en)=v(half) fall=1 td=1u
meas tran flag_clear_v find v(vdd) at=$&first_clear
meas tran second_clear when v(test_en)=v(half) fall=1 td=332u
meas tran second_clear_v find v(vdd) at=$&second_clear

* check test mode and release before the collapse
meas tran test_on find v(test_en) at=310u
meas tran released find v(nrst) at=310u
meas tran rail_then find v(vdd) at=310u
let test_mode = test_on gt rail_then / 2
let released_pct = 100 * released / rail_then
echo "test_mode = $&test_mode"
echo "released_pct = $&released_pct"

* read the delay capacitor and nRST on the second ramp
meas tran ramp_half when v(vdd)=0.6 rise=2
meas tran cap_left find v(xdut.xdelay.cap) at=$&ramp_half
meas tran ramp_low when v(vdd)=0.4 rise=2
meas tran nrst_peak max share from=$&ramp_low to=350u
let cap_mv = 1e3 * cap_left
let nrst_peak_pct = 100 * nrst_peak
echo "cap_mv = $&cap_mv"
echo "nrst_peak_pct = $&nrst_peak_pct"
.endc
.end
