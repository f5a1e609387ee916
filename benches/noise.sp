Fujrel trip-point noise referred to the rail
.include ../circuits/fujrel_core.spice

* drive the rail, the noise and gain input
Vrail vdd 0 dc {vdd} ac 1

* feed the reference through 10k
Vref vref_source 0 {vref}
Rref vref_source vref 10k

* hold test mode off, mid code 4 and the hysteresis at GOOD
Rtest test_en 0 10k
Rtrim2 vdd trim2 10k
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k
Rtrim4 trim4 0 10k
Rtrim3 trim3 0 10k
Rbad bad 0 10k
Rforce force 0 10k

XDIV vdd 0 force test_en trim4 trim3 trim2 trim1 trim0 bad tap fujrel_divider
XCORE vdd 0 tap vref out2 nbias pbias bias_ok fujrel_core

* load OUT2 with the Schmitt, its BAD output left open
XSCHMITT vdd 0 out2 test_en schmitt_bad tout fujrel_schmitt
Cschmitt_bad schmitt_bad 0 10f
Ctout tout 0 1p

* read the temperature, for the cascodes' saturation voltage
Btemp temp_c 0 V=temper

.option method=gear reltol=1e-4

.control
save vdd out2 tap xcore.gate3 xcore.xstack.mid xcore.out1 xcore.xpair.int xcore.xpair.diode xcore.xpair.inr temp_c

* find the balance and settle there
source $ROOT/benches/balance.ngs
let out2_v = v(out2)
let gate3_v = v(xcore.gate3)
let mid_v = v(xcore.xstack.mid)
echo "out2_v = $&out2_v"
echo "gate3_v = $&gate3_v"
echo "mid_v = $&mid_v"

* check the pair's two cascodes against their saturation voltage
* In weak inversion the kit's model saturates them at 4.3 kT/q (110 mV at 27 C).
let cascode_out_mv = 1000 * (v(xcore.out1) - v(xcore.xpair.int))
let cascode_diode_mv = 1000 * (v(xcore.xpair.diode) - v(xcore.xpair.inr))
let saturation_mv = 4.3 * 1000 * 8.617e-5 * (v(temp_c) + 273.15)
let cascode_margin_mv = cascode_out_mv - saturation_mv
if cascode_diode_mv lt cascode_out_mv
  let cascode_margin_mv = cascode_diode_mv - saturation_mv
end
echo "cascode_out_mv = $&cascode_out_mv"
echo "cascode_diode_mv = $&cascode_diode_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"

* measure the rail-to-OUT2 gain
ac dec 20 10 1meg
let gain_db = vdb(out2)
meas ac dc_gain_db find gain_db at=10
meas ac gain_max_db max gain_db
let gain_peak_db = gain_max_db - dc_gain_db
echo "gain_peak_db = $&gain_peak_db"
set low_gain_db = $&dc_gain_db

* integrate the OUT2 noise over 10 Hz to 1 MHz
* Lift the node list first, because a noise run under it saves nothing and fails.
save all
noise v(out2) Vrail dec 20 10 1meg
let rail_uv = 1e6 * onoise_total / 10^($low_gain_db / 20)
echo "rail_uv = $&rail_uv"

* print the rail-referred density integrated over the same band
* It counts the divider's white noise and the output stage's noise above the comparator's bandwidth, which never reach the decision.
let inoise_uv = 1e6 * inoise_total
echo "inoise_uv = $&inoise_uv"
setplot previous
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum

* check the divider's noise at the tap
noise v(tap) Vrail dec 10 1k 1k
let tap_nv_rthz = 1e9 * onoise_spectrum
echo "tap_nv_rthz = $&tap_nv_rthz"
.endc
.end
