* Schmitt BAD on a rising rail

* rail ramp from 0 V
VDD vdd 0 pwl 0 0 10u {vdd} 20u {vdd}
VTEST test_src 0 0
RTEST test_src test_en 10k

* OUT2 held low, and OUT2 left at mid-rail
ROUT2L out2_low 0 100k
ROUT2A vdd out2_mid 1meg
ROUT2B out2_mid 0 1meg

XLOW vdd 0 out2_low test_en bad_low tout_low fujrel_schmitt
XMID vdd 0 out2_mid test_en bad_mid tout_mid fujrel_schmitt
CBADL bad_low 0 10f
CBADM bad_mid 0 10f
CTOUTL tout_low 0 1p
CTOUTM tout_mid 0 1p

.option method=gear reltol=1e-4
.control
save vdd bad_low bad_mid
tran 10n 20u

* largest drop of BAD below the rail from 0.4 V up
meas tran time_04_s when v(vdd)=0.4 rise=1
let drop_low = v(vdd) - v(bad_low)
let drop_mid = v(vdd) - v(bad_mid)
meas tran drop_low_v max drop_low from=time_04_s to=20u
meas tran drop_mid_v max drop_mid from=time_04_s to=20u
let bad_low_drop_mv = 1000 * drop_low_v
let bad_mid_drop_mv = 1000 * drop_mid_v
echo "bad_low_drop_mv = $&bad_low_drop_mv"
echo "bad_mid_drop_mv = $&bad_mid_drop_mv"
.endc

.end
