Fujrel power-down in test mode and the next ramp
.include ../circuits/fujrel_core.spice
.include ../circuits/fujrel_top.spice
.include monitor.spice

.param trim2=1 trim1=0 trim0=0

* test mode held through a release, a 1 us collapse, 10 us off and a second ramp
Vtest test_level 0 1
Vforce force_source 0 PWL(0 0 10u {vdd} 320u {vdd} 321u 0 331u 0 341u {vdd})
Vrail rail 0 PWL(0 0 10u {vdd} 320u {vdd} 321u 0 331u 0 341u {vdd} 360u {vdd})

.control
save v(vdd) v(nrst) v(xdut.xdelay.cap)
tran 20n 360u 0 100n
meas tran released find v(nrst) at=310u
meas tran rail_then find v(vdd) at=310u
meas tran ramp_half when v(vdd)=0.6 rise=2
meas tran cap_left find v(xdut.xdelay.cap) at=$&ramp_half
meas tran ramp_low when v(vdd)=0.4 rise=2
let share = v(nrst) / (v(vdd) + 1e-6)
meas tran nrst_peak max share from=$&ramp_low to=350u
let released_pct = 100 * released / rail_then
let cap_mv = 1e3 * cap_left
let nrst_peak_pct = 100 * nrst_peak
echo "released_pct = $&released_pct"
echo "cap_mv = $&cap_mv"
echo "nrst_peak_pct = $&nrst_peak_pct"
.endc
.end
