Fujrel falling and rising trip points at one trim code
.include ../circuits/fujrel_top.spice
.include monitor.spice

* code 4 with fine 00 unless a row sets the bits
.param trim4=0 trim3=0 trim2=1 trim1=0 trim0=0
Vtest test_level 0 0
.param slow=0.25e3

* Start at the top of the regulated rail, because the rising trip of code 0 lies close to 1.2 V.
* Centre the falling ramp on the code's nominal falling trip, 0.6 x 171 over its tap of 91 to 98 units, with the string
* shortened by half a unit for TRIM3 and one unit for TRIM4, +/- 45 mV, the limit's 40 mV and some room.
* The run stops at the falling decision and places the rest after it: the rail reaches 30 mV below the fall it measured
* in 10 us, holds there for 20 us, rises to 20 mV above that fall in 20 us and ramps at the same slope to 75 mV above it,
* around hysteresis of 30 to 60 mV with some room.
* It ends 10 us after the rising decision. The levels after the falling ramp given here serve only a run that never
* decides, which then ends BAD and fails the measurement.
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

* power up, then run the falling ramp to 1 us after its decision: BAD is high during the power-up, so watch it from 110 us
stop when time > 110u
tran 20n 780u 90u 100n
delete all
stop when v(xdut.bad) > 0.7
resume
let until = time[length(time) - 1] + 1e-6
delete all
stop when time > $&until
resume
meas tran fall_decision when v(xdut.bad)=v(half) rise=1 td=100u
meas tran fall_seen find v(vdd) at=$&fall_decision

* leave the falling ramp 1 us later, where the source still follows it, and place the rest after it
let high_level = fall + 0.045
let low_level = fall - 0.045
let leave = time[length(time) - 1] + 1e-6
let leave_level = high_level + (low_level - high_level) * (leave - 120e-6) / 360e-6
let bottom = fall_seen - 0.03
let rise_start = fall_seen + 0.02
let rise_stop = fall_seen + 0.075
let t_bottom = leave + 10e-6
let t_hold = leave + 30e-6
let t_start = leave + 50e-6
let t_stop = t_start + 220e-6
let t_top = t_stop + 20e-6
compose rail_points values 0 0 10e-6 $&rail_level 20e-6 $&top 100e-6 $&top 120e-6 $&high_level $&leave $&leave_level $&t_bottom $&bottom $&t_hold $&bottom $&t_start $&rise_start $&t_stop $&rise_stop $&t_top $&top
alter @vrail[pwl] = rail_points
delete all
stop when v(xdut.bad) < 0.4
resume

* run on for 10 us after the rising decision
let until = time[length(time) - 1] + 10e-6
delete all
stop when time > $&until
resume
wrdata trip.txt v(vdd) v(xdut.bad)
.endc
.end
