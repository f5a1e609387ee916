* Schmitt thresholds and test output

* supply
VDD vdd 0 {vdd}

* slow OUT2 triangle and TEST_EN, each through source resistance
VOUT2 out2_src 0 pwl 0 0 100u {vdd} 200u 0 300u {vdd} 400u 0
ROUT2 out2_src out2 100k
VTEST test_src 0 pwl 0 0 200u 0 201u {vdd}
RTEST test_src test_en 10k

* mid-rail reference for the crossings
VHALF half 0 {vdd / 2}

* device under test with its real loads
XDUT vdd 0 out2 test_en bad tout fujrel_schmitt
CBAD bad 0 10f
CTOUT tout 0 1p

.option method=gear reltol=1e-4
.control
save vdd half out2_src bad tout @vdd[i]
tran 50n 400u

* thresholds from the first triangle
* Read the source side, because the switching edge kicks OUT2 through the input gates.
meas tran rise_v find v(out2_src) when v(bad)=v(half) fall=1
meas tran fall_v find v(out2_src) when v(bad)=v(half) rise=1
let hyst_mv = 1000 * (rise_v - fall_v)
echo "hyst_mv = $&hyst_mv"

* thresholds named by BAD's edge, in percent of the rail
* BAD falls as OUT2 rises through rise_v, and rises as OUT2 falls through fall_v.
let bad_fall_pct = 100 * rise_v / vecmax(v(vdd))
let bad_rise_pct = 100 * fall_v / vecmax(v(vdd))
echo "bad_fall_pct = $&bad_fall_pct"
echo "bad_rise_pct = $&bad_rise_pct"

* TOUT with TEST_EN low and high
meas tran tout_good_off_v find v(tout) at=100u
meas tran tout_good_on_v find v(tout) at=300u
meas tran tout_bad_on_v find v(tout) at=399u

* supply current while settled BAD and GOOD
meas tran bad_a find @vdd[i] at=199u
meas tran good_a find @vdd[i] at=299u
let bad_na = -1e9 * bad_a
let good_na = -1e9 * good_a
echo "bad_na = $&bad_na"
echo "good_na = $&good_na"
.endc

.end
