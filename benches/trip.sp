Fujrel falling and rising trip points at mid code
.include ../circuits/fujrel_core.spice
.include ../circuits/fujrel_top.spice
.include monitor.spice

.param trim2=1 trim1=0 trim0=0
Vtest test_level 0 0
.param slow=0.25e3

* ramp down and up slowly through both trip windows
Vrail rail 0 PWL(0 0 10u {vdd} 100u {vdd} 120u 1.15 {120u + 0.12/slow} 1.03 {140u + 0.12/slow} 1.0
+ {160u + 0.12/slow} 1.06 {160u + 0.25/slow} 1.19 {180u + 0.25/slow} {vdd} {200u + 0.25/slow} {vdd})
Vforce force_source 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.bad)
tran 20n 1.2m 90u 100n
wrdata trip.txt v(vdd) v(xdut.bad)
.endc
.end
