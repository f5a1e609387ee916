* Schmitt BAD on rising rails

* fast and slow rail ramps from 0 V
VDD vdd 0 pwl 0 0 10u {vdd} 1.1m {vdd}
VDDS vdds 0 pwl 0 0 1m {vdd} 1.1m {vdd}
VTEST test_src 0 0
RTEST test_src test_en 10k

* OUT2 held low, and OUT2 left at mid-rail
ROUT2L out2_low 0 100k
ROUT2A vdd out2_mid 1meg
ROUT2B out2_mid 0 1meg
ROUT2LS out2_low_slow 0 100k
ROUT2AS vdds out2_mid_slow 1meg
ROUT2BS out2_mid_slow 0 1meg

* devices under test with their loads
XLOW vdd 0 out2_low test_en bad_low tout_low fujrel_schmitt
XMID vdd 0 out2_mid test_en bad_mid tout_mid fujrel_schmitt
XLOWS vdds 0 out2_low_slow test_en bad_low_slow tout_low_slow fujrel_schmitt
XMIDS vdds 0 out2_mid_slow test_en bad_mid_slow tout_mid_slow fujrel_schmitt
CBADL bad_low 0 10f
CBADM bad_mid 0 10f
CBADLS bad_low_slow 0 10f
CBADMS bad_mid_slow 0 10f
CTOUTL tout_low 0 1p
CTOUTM tout_mid 0 1p
CTOUTLS tout_low_slow 0 1p
CTOUTMS tout_mid_slow 0 1p

.option method=gear reltol=1e-4
.control
save vdd vdds bad_low bad_mid bad_low_slow bad_mid_slow
tran 20n 1.1m 0 1u

* largest drop of BAD below the rail from 0.4 V up
meas tran fast_04_s when v(vdd)=0.4 rise=1
meas tran slow_04_s when v(vdds)=0.4 rise=1
let drop_low = v(vdd) - v(bad_low)
let drop_mid = v(vdd) - v(bad_mid)
let drop_low_slow = v(vdds) - v(bad_low_slow)
let drop_mid_slow = v(vdds) - v(bad_mid_slow)
meas tran drop_low_v max drop_low from=fast_04_s to=1.1m
meas tran drop_mid_v max drop_mid from=fast_04_s to=1.1m
meas tran drop_low_slow_v max drop_low_slow from=slow_04_s to=1.1m
meas tran drop_mid_slow_v max drop_mid_slow from=slow_04_s to=1.1m
let bad_low_drop_mv = 1000 * drop_low_v
let bad_mid_drop_mv = 1000 * drop_mid_v
let bad_low_slow_drop_mv = 1000 * drop_low_slow_v
let bad_mid_slow_drop_mv = 1000 * drop_mid_slow_v
echo "bad_low_drop_mv = $&bad_low_drop_mv"
echo "bad_mid_drop_mv = $&bad_mid_drop_mv"
echo "bad_low_slow_drop_mv = $&bad_low_slow_drop_mv"
echo "bad_mid_slow_drop_mv = $&bad_mid_slow_drop_mv"
.endc

.end
