* Bias start-up on fast and slow ramps

* 10 us ramp, held, then a 1 ms fall for the BIAS_OK release point
VFAST fast_src 0 pwl 0 0 10u {vdd} 1.2m {vdd} 2.2m 0
RFAST fast_src fast 10
CFAST_RAIL fast 0 100p
XFAST fast 0 fast_nbias fast_pbias fast_ok fujrel_bias

* 1 ms ramp
VSLOW slow_src 0 pwl 0 0 1m {vdd}
RSLOW slow_src slow 10
CSLOW_RAIL slow 0 100p
XSLOW slow 0 slow_nbias slow_pbias slow_ok fujrel_bias

* unit sink and source on the slow copy, read through their own meters
VSINK sink 0 0.6
XSINK sink slow_nbias 0 0 sg13_lv_nmos w=1u l=4u
VSOURCE slow source 0
XSOURCE source_drain slow_pbias source slow sg13_lv_pmos w=2u l=4u
VSOURCED source_drain 0 0.6

* real loads on BIAS_OK
CFAST fast_ok 0 20f
CSLOW slow_ok 0 20f

.control
save fast slow fast_ok slow_ok xfast.rs xslow.rs @vfast[i] @vslow[i] @vsink[i] @vsource[i]
tran 20n 2.3m 0 1u

* settled levels
meas tran fast_rs_end find v(xfast.rs) at=1.1m
meas tran slow_rs_end find v(xslow.rs) at=1.25m
let fast_level = 0.9 * fast_rs_end
let slow_level = 0.9 * slow_rs_end

* rail at 90 % of the settled current
meas tran bias_start_v find v(fast) when v(xfast.rs)=$&fast_level rise=1
meas tran bias_start_slow_v find v(slow) when v(xslow.rs)=$&slow_level rise=1

* settled current: resistor, unit sink, unit source
* The resistor figure uses the typical 469 kohm and so reads the corner's resistor spread as current.
let rs_na = 1e9 * slow_rs_end / 469e3
meas tran sink_a find @vsink[i] at=1.25m
meas tran source_a find @vsource[i] at=1.25m
let nbias_na = -1e9 * sink_a
let pbias_na = 1e9 * source_a
echo "rs_na = $&rs_na"
echo "nbias_na = $&nbias_na"
echo "pbias_na = $&pbias_na"

* supply current of the bias alone, settled
meas tran fast_a find @vfast[i] at=1.1m
meas tran slow_a find @vslow[i] at=1.25m
let supply_na = -1e9 * fast_a
let slow_supply_na = -1e9 * (slow_a + source_a)
echo "supply_na = $&supply_na"
echo "slow_supply_na = $&slow_supply_na"

* rail where BIAS_OK rises and falls
let slow_ok_margin = v(slow_ok) - v(slow) / 2
let fast_ok_margin = v(fast_ok) - v(fast) / 2
meas tran ok_rise_v find v(slow) when slow_ok_margin=0 rise=last to=1.1m
meas tran ok_rise_fast_v find v(fast) when fast_ok_margin=0 rise=last to=1.1m
meas tran ok_fall_v find v(fast) when fast_ok_margin=0 fall=1 from=1.2m
.endc

.end
