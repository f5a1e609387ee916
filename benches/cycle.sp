Fujrel power cycle with brown-out, collapse and second ramp
.include ../circuits/fujrel_core.spice
.include ../circuits/fujrel_top.spice
.include monitor.spice

.param trim2=1 trim1=0 trim0=0
Vtest test_level 0 0

* ramp, release, 1.0 V step, recovery, collapse, 10 us off, second ramp
Vrail rail 0 PWL(0 0 10u {vdd} 150u {vdd} 151u 1.0 200u 1.0 201u {vdd}
+ 320u {vdd} 321u 0 331u 0 341u {vdd} 460u {vdd})
Vforce force_source 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(nrst) v(xdut.bad) v(xdut.xcore.xbias.rs)
tran 20n 460u 0 100n
wrdata cycle.txt v(vdd) v(nrst) v(xdut.bad) v(xdut.xcore.xbias.rs)
.endc
.end
