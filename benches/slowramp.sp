Fujrel 1 ms power-up ramp
.include ../circuits/fujrel_top.spice
.include monitor.spice

.param trim4=0 trim3=0 trim2=1 trim1=0 trim0=0
Vtest test_level 0 0

* 1 ms ramp, then a drop to 1.00 V and a 0.5 mV/us rise from 1.06 V for the rising trip point
Vrail rail 0 PWL(0 0 1m {vdd} 1.15m {vdd} 1151u 1.00 1170u 1.00 1182u 1.06 1442u 1.19)
Vforce force_source 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(nrst) v(xdut.bad) v(xdut.xcore.xbias.rs) v(xdut.bias_ok) v(xdut.xdelay.cap)
tran 50n 1442u 0 1u
wrdata slowramp.txt v(vdd) v(nrst) v(xdut.bad) v(xdut.xcore.xbias.rs) v(xdut.bias_ok) v(xdut.xdelay.cap)
.endc
.end
