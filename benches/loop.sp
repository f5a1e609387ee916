Fujrel dc-control loop gain at the falling trip
.include ../circuits/fujrel_stack.spice

* drive the rail
Vrail vdd 0 {vdd}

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

* build the chain up to OUT1
XDIV vdd 0 force test_en trim4 trim3 trim2 trim1 trim0 bad tap fujrel_divider
XBIAS vdd 0 nbias pbias bias_ok fujrel_bias
XPAIR vdd 0 tap vref nbias out1 fujrel_pair

* break the loop between the sense output and M3's gate, closed at DC only
XSTACK vdd 0 out1 nbias pbias out2 loop gate3 fujrel_stack
Lbreak loop gate3 1e9
Cinject gate3 inject 1
Vinject inject 0 dc 0 ac 1

* load OUT2 with the Schmitt, its BAD output left open
XSCHMITT vdd 0 out2 test_en schmitt_bad tout fujrel_schmitt
Cschmitt_bad schmitt_bad 0 10f
Ctout tout 0 1p

.option method=gear reltol=1e-4

.control
save vdd out2 xstack.mid gate3

* find the balance and settle there
source $ROOT/benches/balance.ngs
let out2_v = v(out2)
let mid_v = v(xstack.mid)
let gate3_v = v(gate3)
echo "out2_v = $&out2_v"
echo "mid_v = $&mid_v"
echo "gate3_v = $&gate3_v"

* measure the loop gain from the injection
save gate3 loop xstack.mid
ac dec 20 1 100meg
let loop_gain = -v(loop) / v(gate3)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac low_db find loop_db at=1
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase at=crossover_hz
let pm_deg = 180 + crossover_phase
echo "pm_deg = $&pm_deg"
wrdata loop_gain.txt loop_db loop_phase

* find the MID pole, where the path from M3's gate to MID lags by 45 degrees
* Take the phase, not the magnitude, because the OUT2 pole and its zero make a shallow step far below it.
let plant_lag = 180 - 180 / pi * cph(v(xstack.mid) / v(gate3))
meas ac mid_pole_hz when plant_lag=45 rise=1
.endc
.end
