Fujrel supply current released, held at 1.0 V and in test mode
.include stimulus.spice

.param trim2=1 trim1=0 trim0=0

* released until 150 us, 1.0 V until 250 us, test mode from 260 us with FORCE below the trip from 300 us
* FORCE holds 0 V until the tester drives it to the supply just before test mode.
Vrail rail 0 PWL(0 0 10u {vdd} 150u {vdd} 151u 1.0 250u 1.0 251u {vdd})
Vtest test_level 0 PWL(0 0 260u 0 261u 1)
Vforce force_source 0 PWL(0 0 259u 0 260u {vdd} 300u {vdd} 301u 1.0)

* the top's blocks, each fed through its own ammeter
Vdivider vdd vdd_divider 0
Vpair vdd vdd_pair 0
Vstack vdd vdd_stack 0
Vbias vdd vdd_bias 0
Vschmitt vdd vdd_schmitt 0
Vdelay vdd vdd_delay 0
XDIV vdd_divider 0 force test_en trim2 trim1 trim0 bad tap fujrel_divider
XPAIR vdd_pair 0 tap vref nbias out1 fujrel_pair
XSTACK vdd_stack 0 out1 nbias pbias out2 gate3 gate3 fujrel_stack
XBIAS vdd_bias 0 nbias pbias bias_ok fujrel_bias
XSCHMITT vdd_schmitt 0 out2 test_en bad tout fujrel_schmitt
XDELAY vdd_delay 0 bad test_en bias_ok pbias nrst fujrel_delay
Cnrst nrst 0 1p
Ctout tout 0 1p

.control
save i(Vrail) i(Vforce) i(Vdivider) i(Vpair) i(Vstack) i(Vbias) i(Vschmitt) i(Vdelay)
tran 20n 400u 0 100n
meas tran idle avg i(Vrail) from=140u to=150u
meas tran held avg i(Vrail) from=240u to=250u
meas tran tested avg i(Vrail) from=390u to=400u
meas tran forced avg i(Vforce) from=390u to=400u
let idle_ua = -1e6 * idle
let bad_ua = -1e6 * held
let test_ua = -1e6 * tested
let force_ua = -1e6 * forced
echo "idle_ua = $&idle_ua"
echo "bad_ua = $&bad_ua"
echo "test_ua = $&test_ua"
echo "force_ua = $&force_ua"

* each block after release and held at 1.0 V
foreach block divider pair stack bias schmitt delay
  meas tran idle_$block avg i(V$block) from=140u to=150u
  meas tran held_$block avg i(V$block) from=240u to=250u
  let idle_na = 1e9 * idle_$block
  let held_na = 1e9 * held_$block
  echo "$block idle $&idle_na nA, held $&held_na nA"
end
.endc
.end
