Fujrel deep brown-out held at steps from 1.0 V down to 0.4 V
.include ../circuits/fujrel_top.spice
.include monitor.spice

.param trim4=0 trim3=0 trim2=1 trim1=0 trim0=0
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


.control
save v(vdd) v(nrst)
tran 20n 1440u 0 1u

* peak of NRST at each level, as a share of that level
let errors = 0
let worst = 0
meas tran nrst_1p0 max v(nrst) from=161u to=211u
let share = nrst_1p0 / 1.0
let errors = errors + (share gt 0.1)
if share > worst
  let worst = share
end
meas tran nrst_0p9 max v(nrst) from=363u to=413u
let share = nrst_0p9 / 0.9
let errors = errors + (share gt 0.1)
if share > worst
  let worst = share
end
meas tran nrst_0p8 max v(nrst) from=565u to=615u
let share = nrst_0p8 / 0.8
let errors = errors + (share gt 0.1)
if share > worst
  let worst = share
end
meas tran nrst_0p7 max v(nrst) from=767u to=817u
let share = nrst_0p7 / 0.7
let errors = errors + (share gt 0.1)
if share > worst
  let worst = share
end
meas tran nrst_0p6 max v(nrst) from=969u to=1019u
let share = nrst_0p6 / 0.6
let errors = errors + (share gt 0.1)
if share > worst
  let worst = share
end
meas tran nrst_0p5 max v(nrst) from=1171u to=1221u
let share = nrst_0p5 / 0.5
let errors = errors + (share gt 0.1)
if share > worst
  let worst = share
end
meas tran nrst_0p4 max v(nrst) from=1373u to=1423u
let share = nrst_0p4 / 0.4
let errors = errors + (share gt 0.1)
if share > worst
  let worst = share
end
let worst = 100 * worst
echo "errors = $&errors"
echo "nrst_peak_pct = $&worst"
.endc
.end
