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
Rbad bad 0 10k
Rforce force 0 10k

* build the chain up to OUT1
XDIV vdd 0 force test_en trim2 trim1 trim0 bad tap fujrel_divider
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

* find the balance, coarse then in 10 uV steps, each sweep falling from the GOOD side
* The first point of a sweep needs an operating point of its own, which converges more easily with OUT2 high.
* A crossing counts only where the points on each side of it agree, because one unconverged point can jump across mid-rail.
* A sweep without a crossing leaves the balance unset, and the lines that use it void the run.
op
let high = v(vdd)
let low = high - 0.3
let step = -1m
foreach stage coarse fine
  dc Vrail $&high $&low $&step
  let sweep = v(vdd)
  let margin = v(out2) - 0.5 * v(vdd)
  let count = length(margin)
  let index = 2
  let found = 0
  while index lt count - 2
    let before = margin[index - 2] * margin[index - 1]
    let change = margin[index - 1] * margin[index]
    let after = (margin[index] * margin[index + 1] gt 0) and (margin[index] * margin[index + 2] gt 0)
    if (found eq 0) and (before gt 0) and (change le 0) and after
      let rail_balance = sweep[index - 1] + (sweep[index] - sweep[index - 1]) * margin[index - 1] / (margin[index - 1] - margin[index])
      let found = 1
    end
    let index = index + 1
  end
  if found eq 0
    echo "OUT2 never crosses mid-rail in the $stage sweep"
    unlet rail_balance
    break
  end
  echo "$stage crossing at $&rail_balance V"
  let high = rail_balance + 2m
  let low = rail_balance - 2m
  let step = -10u
end
echo "rail_v = $&rail_balance"

* settle at the balance
* Tighten the tolerance here only, because at 70 dB of gain the default leaves OUT2 off by tenths of a volt, and the sweeps converge badly at slow_cold with it tight.
* A failed operating point falls back to a transient one that leaves the loop unsettled and OUT2 near the rail.
* Step the rail a few microvolts either side until OUT2 sits near mid-rail, and if it never does, the unset rail_op voids the run.
set balance = "$&rail_balance"
option reltol=1e-6
foreach offset 0 5u -5u 10u -10u 20u -20u
  let trial = $balance + $offset
  set trial = "$&trial"
  alter Vrail dc = $trial
  op
  if abs(v(out2) - 0.5 * v(vdd)) lt 0.2 * v(vdd)
    set rail_op = "$trial"
    break
  end
  echo "OUT2 is off mid-rail at $trial V"
end
echo "rail_op_v = $rail_op"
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
