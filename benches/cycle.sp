Fujrel power cycle with brown-out, collapse and second ramp
.include ../circuits/fujrel_top.spice
.include monitor.spice

.param trim4=0 trim3=0 trim2=1 trim1=0 trim0=0
Vtest test_level 0 0

* ramp, release, 1.0 V step, recovery, collapse, 10 us off, second ramp
* Then a drop to 1.00 V, below every code's falling trip, and a 0.5 mV/us rise from 1.06 V find the rising trip point that the releases count from.
Vrail rail 0 PWL(0 0 10u {vdd} 150u {vdd} 151u 1.0 200u 1.0 201u {vdd}
+ 320u {vdd} 321u 0 331u 0 341u {vdd} 460u {vdd}
+ 461u 1.00 480u 1.00 492u 1.06 752u 1.19)
Vforce force_source 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(nrst) v(xdut.bad) v(xdut.xcore.xbias.rs) v(xdut.bias_ok) v(xdut.xdelay.cap)
tran 20n 752u 0 1u
wrdata cycle.txt v(vdd) v(nrst) v(xdut.bad) v(xdut.xcore.xbias.rs) v(xdut.bias_ok) v(xdut.xdelay.cap)
.endc
.end
