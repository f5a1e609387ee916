Fujrel 1 ms power-up ramp
.include ../circuits/fujrel_core.spice
.include ../circuits/fujrel_top.spice
.include monitor.spice

.param trim2=1 trim1=0 trim0=0
Vtest test_level 0 0

Vrail rail 0 PWL(0 0 1m {vdd} 1.15m {vdd})
Vforce force_source 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(nrst) v(xdut.bad) v(xdut.xcore.xbias.rs)
tran 50n 1.15m 0 200n
wrdata slowramp.txt v(vdd) v(nrst) v(xdut.bad) v(xdut.xcore.xbias.rs)
.endc
.end
