Fujrel stack settling in the GOOD and BAD holds
.include ../circuits/fujrel_top.spice
.include monitor.spice

.param trim4=0 trim3=0 trim2=1 trim1=0 trim0=0
Vtest test_level 0 0
Vforce force_source 0 0

* ramp and power up, hold at the supply, step to 1.0 V and hold
* The GOOD hold starts at 150 us, after the release and after the delay capacitor has charged to the rail at slow_cold, because the end of that charge kicks PBIAS and moves MID by about 1 mV.
Vrail rail 0 PWL(0 0 10u {vdd} 250u {vdd} 251u 1.0 351u 1.0)

.control
save v(vdd) v(xdut.bad) v(xdut.xcore.xstack.mid)
tran 20n 351u 0 1u

* judge the last 20 us of each hold
foreach hold 1 2
  if $hold eq 1
    let start = 230u
    let stop = 250u
  else
    let start = 331u
    let stop = 351u
  end
  meas tran rail_avg avg v(vdd) from=$&start to=$&stop
  meas tran bad_avg avg v(xdut.bad) from=$&start to=$&stop
  meas tran mid_avg avg v(xdut.xcore.xstack.mid) from=$&start to=$&stop
  meas tran mid_pp pp v(xdut.xcore.xstack.mid) from=$&start to=$&stop
  if bad_avg gt 0.5 * rail_avg
    echo "hold $hold: rail at $&rail_avg V, BAD high, state BAD"
  else
    echo "hold $hold: rail at $&rail_avg V, BAD low, state GOOD"
  end
  let bad_v = bad_avg
  let mid_v = mid_avg
  let mid_pp_mv = 1e3 * mid_pp
  echo "bad_v = $&bad_v"
  echo "mid_v = $&mid_v"
  echo "mid_pp_mv = $&mid_pp_mv"
end
.endc
.end
