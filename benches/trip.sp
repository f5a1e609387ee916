Fujrel falling and rising trip points at one trim code
.include ../circuits/fujrel_top.spice
.include monitor.spice

* code 4 unless a row sets the bits
.param trim2=1 trim1=0 trim0=0
Vtest test_level 0 0
.param slow=0.25e3

* Start and end at the top of the regulated rail, because the rising trip of code 0 lies close to 1.2 V.
* The slow parts span the falling trips of codes 7 to 0 and their rising trips.
.param top={max(vdd, 1.32)}
Vrail rail 0 PWL(0 0 10u {vdd} 20u {top} 100u {top} 120u 1.17 {120u + 0.16/slow} 1.01 {140u + 0.16/slow} 0.98
+ {160u + 0.16/slow} 1.05 {160u + 0.33/slow} 1.22 {180u + 0.33/slow} {top} {200u + 0.33/slow} {top})
Vforce force_source 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.bad)
tran 20n 1.52m 90u 100n
wrdata trip.txt v(vdd) v(xdut.bad)
.endc
.end
