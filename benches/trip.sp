Fujrel falling and rising trip points at one trim code
.include ../circuits/fujrel_top.spice
.include monitor.spice

* code 4 with fine 00 unless a row sets the bits
.param trim4=0 trim3=0 trim2=1 trim1=0 trim0=0
Vtest test_level 0 0
.param slow=0.25e3

* Start and end at the top of the regulated rail, because the rising trip of code 0 lies close to 1.2 V.
* Centre the falling part on the code's nominal falling trip, 0.6 x 171 over its tap of 91 to 98 units, with the string
* shortened by half a unit for TRIM3 and one unit for TRIM4, +/- 45 mV, the limit's 40 mV and some room.
* The run stops after it to place the rising part 20 to 75 mV above the fall it measured, around hysteresis of
* 30 to 60 mV with some room; the levels given here are replaced then.
.param top={max(vdd, 1.32)}
.param fall={vref * (171 - trim3 / 2 - trim4) / (91 + 4 * trim2 + 2 * trim1 + trim0)}
.csparam top={top}
.csparam fall={fall}
.csparam rail_level={vdd}
Vrail rail 0 PWL(0 0 10u {vdd} 20u {top} 100u {top} 120u {fall + 0.045} 480u {fall - 0.045} 500u {fall - 0.06}
+ 520u {fall + 0.02} 740u {fall + 0.075} 760u {top} 780u {top})
Vforce force_source 0 0
Bhalf half 0 V = v(vdd) / 2

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.bad) v(half)

* run the falling part and read its trip
stop when time > 490u
tran 20n 780u 90u 100n
meas tran fall_decision when v(xdut.bad)=v(half) rise=1 td=100u
meas tran fall_seen find v(vdd) at=$&fall_decision

* place the rising part above it, at the same slope
let high_level = fall + 0.045
let low_level = fall - 0.045
let bottom = fall - 0.06
let rise_start = fall_seen + 0.02
let rise_stop = fall_seen + 0.075
compose rail_points values 0 0 10e-6 $&rail_level 20e-6 $&top 100e-6 $&top 120e-6 $&high_level 480e-6 $&low_level 500e-6 $&bottom 520e-6 $&rise_start 740e-6 $&rise_stop 760e-6 $&top 780e-6 $&top
alter @vrail[pwl] = rail_points
delete all
resume
wrdata trip.txt v(vdd) v(xdut.bad)
.endc
.end
