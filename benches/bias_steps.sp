* Hold-out at low rail steps

* one monitor slice: rail from the full supply down to a step, BAD from the bench
* BAD is low through the release at the full supply. It then follows the rail, or stays low to stand for a comparator that cannot read BAD.
.subckt step_slice vdd_out bias_ok nrst level=0.4 bad_level=0.4
VRAIL rail_src 0 pwl 0 0 10u {vdd} 120u {vdd} 121u {level}
RRAIL rail_src vdd_out 10
CRAIL vdd_out 0 100p
VBAD bad_src 0 pwl 0 0 10u {vdd} 20u {vdd} 20.1u 0 120u 0 121u {bad_level}
RBAD bad_src bad 10k
CBAD bad 0 10f
VTEST test_src 0 0
RTEST test_src test_en 10k
XBIAS vdd_out 0 nbias pbias bias_ok fujrel_bias
XDELAY vdd_out 0 bad test_en bias_ok pbias nrst fujrel_delay
CNRST nrst 0 1p
.ends step_slice

* BAD read at every step
XREAD400 read_vdd400 read_ok400 read_nrst400 step_slice level=0.4 bad_level=0.4
XREAD500 read_vdd500 read_ok500 read_nrst500 step_slice level=0.5 bad_level=0.5
XREAD600 read_vdd600 read_ok600 read_nrst600 step_slice level=0.6 bad_level=0.6
XREAD700 read_vdd700 read_ok700 read_nrst700 step_slice level=0.7 bad_level=0.7
XREAD800 read_vdd800 read_ok800 read_nrst800 step_slice level=0.8 bad_level=0.8
XREAD900 read_vdd900 read_ok900 read_nrst900 step_slice level=0.9 bad_level=0.9
XREAD1000 read_vdd1000 read_ok1000 read_nrst1000 step_slice level=1.0 bad_level=1.0

* BAD stuck low at every step
XSTUCK400 stuck_vdd400 stuck_ok400 stuck_nrst400 step_slice level=0.4 bad_level=0
XSTUCK500 stuck_vdd500 stuck_ok500 stuck_nrst500 step_slice level=0.5 bad_level=0
XSTUCK600 stuck_vdd600 stuck_ok600 stuck_nrst600 step_slice level=0.6 bad_level=0
XSTUCK700 stuck_vdd700 stuck_ok700 stuck_nrst700 step_slice level=0.7 bad_level=0
XSTUCK800 stuck_vdd800 stuck_ok800 stuck_nrst800 step_slice level=0.8 bad_level=0
XSTUCK900 stuck_vdd900 stuck_ok900 stuck_nrst900 step_slice level=0.9 bad_level=0
XSTUCK1000 stuck_vdd1000 stuck_ok1000 stuck_nrst1000 step_slice level=1.0 bad_level=0

.control
save read_nrst400 read_ok400 read_nrst400 stuck_ok400 stuck_nrst400 read_ok500 read_nrst500 stuck_ok500 stuck_nrst500 read_ok600 read_nrst600 stuck_ok600 stuck_nrst600 read_ok700 read_nrst700 stuck_ok700 stuck_nrst700 read_ok800 read_nrst800 stuck_ok800 stuck_nrst800 read_ok900 read_nrst900 stuck_ok900 stuck_nrst900 read_ok1000 read_nrst1000 stuck_ok1000 stuck_nrst1000
tran 50n 220u 0 500n

* NRST high before the fall
meas tran released_v find v(read_nrst1000) at=115u

* BIAS_OK and NRST at the end of each step
meas tran bias_ok_v_400 find v(read_ok400) at=219u
meas tran nrst_v_400 find v(read_nrst400) at=219u
meas tran nrst_stuck_v_400 find v(stuck_nrst400) at=219u
meas tran bias_ok_v_500 find v(read_ok500) at=219u
meas tran nrst_v_500 find v(read_nrst500) at=219u
meas tran nrst_stuck_v_500 find v(stuck_nrst500) at=219u
meas tran bias_ok_v_600 find v(read_ok600) at=219u
meas tran nrst_v_600 find v(read_nrst600) at=219u
meas tran nrst_stuck_v_600 find v(stuck_nrst600) at=219u
meas tran bias_ok_v_700 find v(read_ok700) at=219u
meas tran nrst_v_700 find v(read_nrst700) at=219u
meas tran nrst_stuck_v_700 find v(stuck_nrst700) at=219u
meas tran bias_ok_v_800 find v(read_ok800) at=219u
meas tran nrst_v_800 find v(read_nrst800) at=219u
meas tran nrst_stuck_v_800 find v(stuck_nrst800) at=219u
meas tran bias_ok_v_900 find v(read_ok900) at=219u
meas tran nrst_v_900 find v(read_nrst900) at=219u
meas tran nrst_stuck_v_900 find v(stuck_nrst900) at=219u
meas tran bias_ok_v_1000 find v(read_ok1000) at=219u
meas tran nrst_v_1000 find v(read_nrst1000) at=219u
meas tran nrst_stuck_v_1000 find v(stuck_nrst1000) at=219u
.endc

.end
