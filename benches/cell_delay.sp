Fujrel release delay alone, from BAD falling to NRST rising
.include ../circuits/fujrel_delay.spice

* 10 us ramp from 0 V
VRAIL rail_source 0 pwl 0 0 10u {vdd}
RRAIL rail_source vdd 10
CRAIL vdd 0 100p

* PBIAS from a bench current into one bias unit
* The current ramps with the rail, so that it does not drive PBIAS far below ground (41 mV at most) at a low rail.
IBIAS pbias 0 pwl 0 0 10u 100n
XDIODE pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u

* BIAS_OK rises at 12 us, BAD follows the rail and falls at 40 us, TEST_EN held low
VOK ok_source 0 pwl 0 0 12u 0 12.1u {vdd}
ROK ok_source bias_ok 10k
VBAD bad_source 0 pwl 0 0 10u {vdd} 40u {vdd} 40.1u 0
RBAD bad_source bad 10k
VTEST test_source 0 0
RTEST test_source test_en 10k

XDUT vdd 0 bad test_en bias_ok pbias nrst fujrel_delay
CNRST nrst 0 1p

.control
save vdd bad nrst pbias xdut.cap
tran 20n 160u 0 200n

* release after BAD falls
let half = v(vdd) / 2
let bad_margin = v(bad) - half
let nrst_margin = v(nrst) - half
meas tran bad_fall_s when bad_margin=0 fall=last
meas tran nrst_rise_s when nrst_margin=0 rise=last
let release_us = 1e6 * (nrst_rise_s - bad_fall_s)
echo "release_us = $&release_us"

* highest NRST from a 0.4 V rail up to 1 us before the release
meas tran low_start_s when v(vdd)=0.4 rise=1
let hold_end_s = nrst_rise_s - 1u
meas tran nrst_hold_v max v(nrst) from=$&low_start_s to=$&hold_end_s
let nrst_hold_pct = 100 * nrst_hold_v / v(vdd)[length(v(vdd)) - 1]
echo "nrst_hold_pct = $&nrst_hold_pct"

* CAP at the release, and its slope early in the charge
meas tran release_cap_v find v(xdut.cap) at=$&nrst_rise_s
let slope_from = bad_fall_s + 2u
let slope_to = bad_fall_s + 12u
meas tran cap_from_v find v(xdut.cap) at=$&slope_from
meas tran cap_to_v find v(xdut.cap) at=$&slope_to
let slope_mv_per_us = 1e3 * (cap_to_v - cap_from_v) / 10
echo "slope_mv_per_us = $&slope_mv_per_us"

* CAP held empty before BAD falls
meas tran clear_cap_v max v(xdut.cap) from=20u to=$&bad_fall_s
let clear_cap_mv = 1e3 * clear_cap_v
echo "clear_cap_mv = $&clear_cap_mv"
.endc

.end
