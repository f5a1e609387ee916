Fujrel dc-control loop margin on the stacked stage alone
.include ../circuits/fujrel_stack.spice

Vsupply vdd 0 {vdd}

* PBIAS from a bench current, into one bias unit as a diode
Ibias pbias 0 100n
XDIODE pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u
Vnbias nbias 0 0

* OUT1 from a source, swept to the balance, through about the pair's output resistance
* OUT1 is a high-impedance node in the core, where M2's gate follows MID; a stiff source would pin it.
Vout1 out1_source 0 0.6
Rout1 out1_source out1 10meg

* break the loop between the sense output and M3's gate, closed at DC only
XDUT vdd 0 out1 nbias pbias out2 loop gate3 fujrel_stack
Lbreak loop gate3 1e9
Cinject gate3 inject 1
Vinject inject 0 dc 0 ac 1

* OUT2 loaded as by the Schmitt trigger's input pair
Cout2 out2 0 5f

.control
save vdd out2 loop gate3 xdut.mid

* find the OUT1 level at which OUT2 crosses mid-rail, coarse then in 10 uV steps
* OUT2 falls as OUT1 rises, so a sweep that never crosses leaves the balance unset and voids the run.
dc Vout1 0.3 0.8 1m
let margin = v(out2) - 0.5 * v(vdd)
meas dc out1_coarse when margin=0 fall=1
let low = out1_coarse - 2m
let high = out1_coarse + 2m
dc Vout1 $&low $&high 10u
let margin = v(out2) - 0.5 * v(vdd)
meas dc out1_v when margin=0 fall=1

* settle at the balance, with the tolerance tight here only, because of the stage's gain
option reltol=1e-6
alter Vout1 dc = $&out1_v
op
let out2_v = v(out2)
let mid_v = v(xdut.mid)
let gate3_v = v(gate3)
echo "out2_v = $&out2_v"
echo "mid_v = $&mid_v"
echo "gate3_v = $&gate3_v"
* OUT2 off mid-rail means the operating point missed the balance: the margin is then not printed, which fails the row.
if abs(out2_v - 0.5 * v(vdd)) gt 0.2 * v(vdd)
  echo "OUT2 is off mid-rail at the balance"
else
  * loop gain from the injection
  ac dec 20 1 100meg
  let loop_gain = -v(loop) / v(gate3)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac low_db find loop_db at=1
  meas ac crossover_hz when loop_db=0 fall=1
  meas ac crossover_phase find loop_phase at=crossover_hz
  let pm_deg = 180 + crossover_phase
  echo "pm_deg = $&pm_deg"
end
.endc
.end
