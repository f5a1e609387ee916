Fujrel pair gain from TAP to OUT1
.include ../circuits/fujrel_pair.spice

Vsupply vdd 0 {vdd}

* bias unit from a bench current
Ibias vdd nbias 100n
XDIODE nbias nbias 0 0 sg13_lv_nmos w=1u l=4u

* reference through 10k, and the swept tap
Vref vref_source 0 {vref}
Rref vref_source vref 10k
Vtap tap 0 dc {vref} ac 1

XDUT vdd 0 tap vref nbias out1 fujrel_pair
.csparam reference = {vref}

* load OUT1 with the stack's M1, its source resistor and M2
* M2's drain is held at OUT2's balance level, so both gates sit in the region they have at the trip.
Vout2 out2 0 0.54
XM2 out2 out1 mid 0 sg13_lv_nmos w=1.2u l=12u
XM1 mid out1 s1 0 sg13_lv_nmos w=0.45u l=40u
XRS s1 0 0 rhigh w=0.5u l=294u

.control
save out1 tap @vsupply[i]

* find the tap at which OUT1 crosses the stack's threshold, coarse then fine
let centre = reference
let low = centre - 30m
let high = centre + 30m
dc Vtap $&low $&high 0.5m
let margin = v(out1) - 0.6
meas dc tap_coarse when margin=0 cross=1
let low = tap_coarse - 1m
let high = tap_coarse + 1m
dc Vtap $&low $&high 5u
let margin = v(out1) - 0.6
meas dc balance_v when margin=0 cross=1
let offset_mv = 1e3 * (balance_v - reference)
echo "offset_mv = $&offset_mv"
alter Vtap dc = $&balance_v
op
let supply_na = -1e9 * @vsupply[i]
echo "supply_na = $&supply_na"

* gain and bandwidth at the balance
ac dec 20 0.1 100meg
let gain = vdb(out1)
meas ac gain_db find gain at=1
let corner_level = gain_db - 3
meas ac bandwidth_hz when gain=corner_level fall=1
meas ac unity_hz when gain=0 fall=1
.endc
.end
