Fujrel falling and rising trip points at one trim code
.include ../circuits/fujrel_top.spice
.include monitor.spice

* code 4 with fine 00 unless a row sets the bits
.param trim4=0 trim3=0 trim2=1 trim1=0 trim0=0
Vtest test_level 0 0
.param slow=0.25e3

* Start and end at the top of the regulated rail, because the rising trip of code 0 lies close to 1.2 V.
* Centre the slow parts on the code's nominal falling trip, 0.6 x 171 over its tap of 91 to 98 units, with the string
* shortened by half a unit for TRIM3 and one unit for TRIM4.
* The falling part spans it +/- 45 mV, the limit's 40 mV and some room, and the rising part the rises that hysteresis of
* 30 to 60 mV above any such fall gives, with 5 mV of room at each end.
.param top={max(vdd, 1.32)}
.param fall={vref * (171 - trim3 / 2 - trim4) / (91 + 4 * trim2 + 2 * trim1 + trim0)}
Vrail rail 0 PWL(0 0 10u {vdd} 20u {top} 100u {top} 120u {fall + 0.045} {120u + 0.09/slow} {fall - 0.045}
+ {140u + 0.09/slow} {fall - 0.06} {160u + 0.09/slow} {fall - 0.015} {160u + 0.21/slow} {fall + 0.105}
+ {180u + 0.21/slow} {top} {200u + 0.21/slow} {top})
Vforce force_source 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.bad)
tran 20n 1.04m 90u 100n
wrdata trip.txt v(vdd) v(xdut.bad)
.endc
.end
