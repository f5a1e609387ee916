Fujrel bias current from a ramped rail
.include ../circuits/fujrel_bias.spice

* 10 us ramp from 0 V
Vsupply vdd_source 0 pwl 0 0 10u {vdd}
Rsupply vdd_source vdd 10
Crail vdd 0 100p
Vmeter vdd bias_vdd 0
XDUT bias_vdd 0 nbias pbias bias_ok fujrel_bias

* unit sink on NBIAS and unit source on PBIAS, each read through its own meter
Vsink sink 0 0.6
XSINK sink nbias 0 0 sg13_lv_nmos w=1u l=4u
Vsource source_drain 0 0.6
XSOURCE source_drain pbias vdd vdd sg13_lv_pmos w=2u l=4u
Cok bias_ok 0 20f

.control
save vdd bias_ok @vmeter[i] @vsink[i] @vsource[i]
tran 20n 300u 0 200n

* settled currents: the cell's supply and the unit branches
meas tran cell_a avg @vmeter[i] from=280u to=300u
meas tran sink_a avg @vsink[i] from=280u to=300u
meas tran source_a avg @vsource[i] from=280u to=300u
let supply_na = 1e9 * cell_a
let nbias_na = -1e9 * sink_a
let pbias_na = 1e9 * source_a
echo "supply_na = $&supply_na"
echo "nbias_na = $&nbias_na"
echo "pbias_na = $&pbias_na"

* rail at which the NBIAS unit reaches 90 % of its settled current
let sink_na = -1e9 * @vsink[i]
let level = 0.9 * nbias_na
meas tran bias_start_v find v(vdd) when sink_na=$&level rise=1

* rail at which BIAS_OK rises
let ok_margin = v(bias_ok) - v(vdd) / 2
meas tran ok_rise_v find v(vdd) when ok_margin=0 rise=last
.endc
.end
