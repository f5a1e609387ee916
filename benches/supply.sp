Fujrel supply current released, held at 1.0 V and in test mode
.include ../circuits/fujrel_core.spice
.include ../circuits/fujrel_top.spice
.include monitor.spice

.param trim2=1 trim1=0 trim0=0

* released until 150 us, 1.0 V until 250 us, test mode from 260 us with FORCE below the trip from 300 us
Vrail rail 0 PWL(0 0 10u {vdd} 150u {vdd} 151u 1.0 250u 1.0 251u {vdd})
Vtest test_level 0 PWL(0 0 260u 0 261u 1)
Vforce force_source 0 PWL(0 0 260u {vdd} 300u {vdd} 301u 1.0)

.control
save i(Vrail) i(Vforce)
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
.endc
.end
