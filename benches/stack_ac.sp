Fujrel stacked stage gain with the loop closed and held
.include ../circuits/fujrel_stack.spice

* hold the rail at the falling trip, fixed on purpose
Vrail vdd 0 {1.08 + 0}
Rtest test_en 0 10k
XBIAS vdd 0 nbias pbias bias_ok fujrel_bias

* drive OUT1 through 10k
Vdrive drive 0 dc 0.55 ac 1
Rdrive drive out1 10k

* close the loop in one copy
XCLOSED vdd 0 out1 nbias pbias out2 gate3_closed gate3_closed fujrel_stack
XSCHMITT1 vdd 0 out2 test_en bad1 tout1 fujrel_schmitt
Cbad1 bad1 0 10f
Ctout1 tout1 0 1p

* hold M3's gate in the other, closed at DC only
XHELD vdd 0 out1 nbias pbias out2_held loop_held gate3_held fujrel_stack
Lhold loop_held gate3_held 1e9
Chold gate3_held 0 1
XSCHMITT2 vdd 0 out2_held test_en bad2 tout2 fujrel_schmitt
Cbad2 bad2 0 10f
Ctout2 tout2 0 1p

.option method=gear reltol=1e-4

.control
save out1 out2 out2_held xclosed.mid xheld.mid

* find the stack threshold, coarse then in 10 uV steps
dc Vdrive 0.3 0.9 1m
let margin = v(out2) - 0.54
meas dc out1_coarse when margin=0 cross=LAST
let low = out1_coarse - 2m
let high = out1_coarse + 2m
dc Vdrive $&low $&high 10u
let margin = v(out2) - 0.54
meas dc threshold_v when margin=0 cross=LAST
alter Vdrive dc = $&threshold_v
op
echo "mid_v = $&v(xclosed.mid)"
echo "mid_held_v = $&v(xheld.mid)"
echo "out2_held_v = $&v(out2_held)"

* compare the gains from OUT1
ac dec 20 1 10meg
let closed_db = vdb(out2) - vdb(out1)
let held_db = vdb(out2_held) - vdb(out1)
meas ac dc_gain_db find closed_db at=1
meas ac held_dc_gain_db find held_db at=1
meas ac closed_1k_db find closed_db at=1k
meas ac held_1k_db find held_db at=1k
meas ac closed_10k_db find closed_db at=10k
meas ac held_10k_db find held_db at=10k
meas ac closed_100k_db find closed_db at=100k
meas ac held_100k_db find held_db at=100k
meas ac closed_1meg_db find closed_db at=1meg
meas ac held_1meg_db find held_db at=1meg
meas ac closed_peak_db max closed_db
let boost_db = closed_peak_db - dc_gain_db
echo "boost_db = $&boost_db"
.endc
.end
