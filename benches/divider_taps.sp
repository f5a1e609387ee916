* Divider taps and switches

* supplies and reference
VDD vdd 0 {vdd}
VREFN vref 0 {vref}
VFORCE force_src 0 {vdd}
RFORCE force_src force 1k

* control inputs through source resistance
VTEST test_src 0 0
RTEST test_src test_en 10k
VBAD bad_src 0 0
RBAD bad_src bad 10k
VT2 t2_src 0 {vdd}
RT2 t2_src trim2 10k
VT1 t1_src 0 0
RT1 t1_src trim1 10k
VT0 t0_src 0 0
RT0 t0_src trim0 10k
VT4 t4_src 0 0
RT4 t4_src trim4 10k
VT3 t3_src 0 0
RT3 t3_src trim3 10k

* device under test with the pair's gate as load
XDUT vdd 0 force test_en trim4 trim3 trim2 trim1 trim0 bad tap fujrel_divider
CTAP tap 0 20f
ITAP 0 tap dc 0 ac 1

.option method=gear reltol=1e-4
.control
save vdd tap vref force force_src xdut.top xdut.s95 xdut.s170 @vdd[i]

* read the rail
op
let railnow = v(vdd)
set rail = $&railnow

* sweep the coarse codes in both hysteresis states, then the 32 codes in order with BAD low
foreach state 0 1
  let level = $state * $rail
  alter vbad dc = $&level
  foreach code 0 1 2 3 4 5 6 7
    let c = $code
    let level2 = $rail * floor(c / 4)
    let level1 = $rail * (floor(c / 2) - 2 * floor(c / 4))
    let level0 = $rail * (c - 2 * floor(c / 2))
    alter vt2 dc = $&level2
    alter vt1 dc = $&level1
    alter vt0 dc = $&level0
    op
    let alpha = v(tap) / v(vdd)
    let trip = v(vref) / alpha
    if $state = 0
      echo "alpha_fall_c$code = $&alpha"
      echo "fall_v_c$code = $&trip"
      if $code = 4
        set fall4 = $&trip
        let ppm = 1e6 * (alpha * 171 / 95 - 1)
        set fall_ppm = $&ppm
        let current = -@vdd[i]
        let resistance = (v(vdd) - v(xdut.top)) / current
        let microamps = 1e6 * current
        set string_ua = $&microamps
        set vdd_switch_ohm = $&resistance
      end
    else
      echo "alpha_rise_c$code = $&alpha"
      echo "rise_v_c$code = $&trip"
      if $code = 4
        set rise4 = $&trip
        let ppm = 1e6 * (alpha * 164 / 88 - 1)
        set rise_ppm = $&ppm
      end
    end
  end
end

* The 32 codes in order, coarse then fine: code 4 c + f has TRIM2..0 = c and TRIM4..3 = f.
* The fine units shorten the string by f / 2 units, so the fine code's trip is the coarse code's times
* (171 - f / 2) / 171 by the unit counts; the rest of its shift is the switches' and their wiring's.
* Each op makes a plot of its own, so the running figures are kept as variables.
alter vbad dc = 0
set step_min_mv = 1e9
set step_max_mv = -1e9
set fine_switch_mv = 0
set previous = 0
foreach code 0 1 2 3 4 5 6 7
  let c = $code
  let level2 = $rail * floor(c / 4)
  let level1 = $rail * (floor(c / 2) - 2 * floor(c / 4))
  let level0 = $rail * (c - 2 * floor(c / 2))
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  foreach fine 0 1 2 3
    let fine_bits = $fine
    let level4 = $rail * floor(fine_bits / 2)
    let level3 = $rail * (fine_bits - 2 * floor(fine_bits / 2))
    alter vt4 dc = $&level4
    alter vt3 dc = $&level3
    op
    let trip = v(vref) * v(vdd) / v(tap)
    echo "fall_v_c$code f$fine = $&trip"
    if $fine = 0
      set coarse_trip = $&trip
    else
      let moved = abs(1e3 * (trip - $coarse_trip * (171 - $fine / 2) / 171))
      if moved > $fine_switch_mv
        set fine_switch_mv = $&moved
      end
    end
    if $fine = 3
      let fine_ohm = (v(xdut.top) - v(xdut.s170)) / -@vdd[i]
      if $code = 0
        set fine_switch_ohm = $&fine_ohm
      end
    end
    if $previous > 0
      let step = 1e3 * ($previous - trip)
      if step < $step_min_mv
        set step_min_mv = $&step
      end
      if step > $step_max_mv
        set step_max_mv = $&step
      end
    end
    set previous = $&trip
  end
end
alter vt4 dc = 0
alter vt3 dc = 0
echo "step_min_mv = $step_min_mv"
echo "step_max_mv = $step_max_mv"
echo "fine_switch_mv = $fine_switch_mv"
echo "fine_switch_ohm = $fine_switch_ohm"

* hysteresis and current at code 4
let hyst_mv = 1000 * ($rise4 - $fall4)
echo "hyst_mv = $&hyst_mv"
echo "string_ua = $string_ua"
echo "vdd_switch_ohm = $vdd_switch_ohm"

* code 4 ratios against their unit counts, 95 of 171 and 88 of 164
echo "fall_ratio_ppm = $fall_ppm"
echo "rise_ratio_ppm = $rise_ppm"

* probe the tap gate at code 4 with BAD low
alter vbad dc = 0
alter vt2 dc = $rail
alter vt1 dc = 0
alter vt0 dc = 0
ac lin 1 1 1
let tg_ron_kohm = 1e-3 * mag(v(tap) - v(xdut.s95))
echo "tg_ron_kohm = $&tg_ron_kohm"

* force switch in test mode
alter vtest dc = $rail
op
let current = (v(force_src) - v(force)) / 1e3
let force_ua = 1e6 * current
let force_switch_ohm = (v(force) - v(xdut.top)) / current
echo "force_ua = $&force_ua"
echo "force_switch_ohm = $&force_switch_ohm"
.endc

.end
