Fujrel deep brown-out held at steps from 1.0 V down to 0.4 V
.include ../circuits/fujrel_core.spice
.include ../circuits/fujrel_top.spice
.include monitor.spice

.param trim2=1 trim1=0 trim0=0
Vtest test_level 0 0
Vforce force_source 0 0

* each level entered from the full rail in 1 us, held 60 us, then 140 us back at the rail
Vrail rail 0 PWL(0 0 10u {vdd} 150u {vdd}
+ 151u 1.0 211u 1.0 212u {vdd} 352u {vdd}
+ 353u 0.9 413u 0.9 414u {vdd} 554u {vdd}
+ 555u 0.8 615u 0.8 616u {vdd} 756u {vdd}
+ 757u 0.7 817u 0.7 818u {vdd} 958u {vdd}
+ 959u 0.6 1019u 0.6 1020u {vdd} 1160u {vdd}
+ 1161u 0.5 1221u 0.5 1222u {vdd} 1362u {vdd}
+ 1363u 0.4 1423u 0.4 1424u {vdd} 1440u {vdd})

.tran 20n 1440u 0 100n
.meas tran nrst_1p0 max par('v(nrst) / v(vdd)') from=161u to=211u
.meas tran nrst_0p9 max par('v(nrst) / v(vdd)') from=363u to=413u
.meas tran nrst_0p8 max par('v(nrst) / v(vdd)') from=565u to=615u
.meas tran nrst_0p7 max par('v(nrst) / v(vdd)') from=767u to=817u
.meas tran nrst_0p6 max par('v(nrst) / v(vdd)') from=969u to=1019u
.meas tran nrst_0p5 max par('v(nrst) / v(vdd)') from=1171u to=1221u
.meas tran nrst_0p4 max par('v(nrst) / v(vdd)') from=1373u to=1423u

.control
save v(vdd) v(nrst)
run
let peaks = vector(7)
let peaks[0] = nrst_1p0
let peaks[1] = nrst_0p9
let peaks[2] = nrst_0p8
let peaks[3] = nrst_0p7
let peaks[4] = nrst_0p6
let peaks[5] = nrst_0p5
let peaks[6] = nrst_0p4
let errors = sum(peaks gt 0.1)
let worst = 100 * maximum(peaks)
echo "errors = $&errors"
echo "nrst_peak_pct = $&worst"
.endc
.end
