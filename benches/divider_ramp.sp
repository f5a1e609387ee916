* Divider tap on a rising rail

* rail ramp from 0 V
VDD vdd 0 pwl 0 0 100u {vdd}
VREFN vref_src 0 pwl 0 0 {100u * vref / vdd} {vref} 100u {vref}
RREF vref_src vref 10k
CREF vref 0 20f

* control inputs follow the rail through source resistance
VFORCE force_src 0 pwl 0 0 100u {vdd}
RFORCE force_src force 1k
VTEST test_src 0 0
RTEST test_src test_en 10k
VBAD bad_src 0 pwl 0 0 100u {vdd}
RBAD bad_src bad 10k
VT2 t2_src 0 pwl 0 0 100u {vdd}
RT2 t2_src trim2 10k
VT1 t1_src 0 0
RT1 t1_src trim1 10k
VT0 t0_src 0 0
RT0 t0_src trim0 10k
RT4 trim4 0 10k
RT3 trim3 0 10k

XDUT vdd 0 force test_en trim4 trim3 trim2 trim1 trim0 bad tap fujrel_divider
CTAP tap 0 20f

.option method=gear reltol=1e-4
.control
save vdd tap vref
tran 100n 100u

* tap ratio at low rails
meas tran tap_at_04 find v(tap) when v(vdd)=0.4 rise=1
meas tran tap_at_06 find v(tap) when v(vdd)=0.6 rise=1
meas tran tap_at_10 find v(tap) when v(vdd)=1.0 rise=1
let alpha_at_04 = tap_at_04 / 0.4
let alpha_at_06 = tap_at_06 / 0.6
let alpha_at_10 = tap_at_10 / 1.0
echo "alpha_at_04 = $&alpha_at_04"
echo "alpha_at_06 = $&alpha_at_06"
echo "alpha_at_10 = $&alpha_at_10"

* smallest margin of VREF over TAP from 0.4 V to 1 V
meas tran time_04_s when v(vdd)=0.4 rise=1
meas tran time_10_s when v(vdd)=1.0 rise=1
let margin = v(vref) - v(tap)
meas tran margin_v min margin from=time_04_s to=time_10_s
let tap_margin_mv = 1000 * margin_v
echo "tap_margin_mv = $&tap_margin_mv"
.endc

.end
