* Release delay after BAD falls

* 10 us ramp from 0 V
VRAIL rail_src 0 pwl 0 0 10u {vdd}
RRAIL rail_src vdd 10
CRAIL vdd 0 100p

* BAD follows the rail, then falls at 40 us
VBAD bad_src 0 pwl 0 0 10u {vdd} 40u {vdd} 40.1u 0
RBAD bad_src bad 10k
CBAD bad 0 10f

* TEST_EN held low
VTEST test_src 0 0
RTEST test_src test_en 10k

* bias and delay with their real loads
XBIAS vdd 0 nbias pbias bias_ok fujrel_bias
VDELAY vdd delay_vdd 0
XDELAY delay_vdd 0 bad test_en bias_ok pbias nrst fujrel_delay
CNRST nrst 0 1p

.control
save vdd bad nrst bias_ok xdelay.cap xdelay.trip @vdelay[i]
tran 20n 160u 0 200n

* release after BAD falls
let half = v(vdd) / 2
let bad_margin = v(bad) - half
let nrst_margin = v(nrst) - half
meas tran bad_fall_s when bad_margin=0 fall=last
meas tran nrst_rise_s when nrst_margin=0 rise=last
let release_us = 1e6 * (nrst_rise_s - bad_fall_s)
echo "release_us = $&release_us"

* threshold of the threshold inverter
let trip_margin = v(xdelay.trip) - v(xdelay.cap)
meas tran threshold_v find v(xdelay.cap) when trip_margin=0 fall=last

* highest NRST from a 0.4 V rail until BAD falls
meas tran low_start_s when v(vdd)=0.4 rise=1
meas tran nrst_hold_v max v(nrst) from=$&low_start_s to=40u

* BIAS_OK against the ramp
let ok_margin = v(bias_ok) - half
meas tran ok_rise_s when ok_margin=0 rise=last to=40u
let ok_rise_us = 1e6 * ok_rise_s
echo "ok_rise_us = $&ok_rise_us"

* supply current of the delay alone, released
meas tran delay_a avg @vdelay[i] from=150u to=160u
let delay_na = 1e9 * delay_a
echo "delay_na = $&delay_na"
.endc

.end
