Fujrel force-pin sweep against a rail sweep
.include ../circuits/fujrel_core.spice
.include ../circuits/fujrel_top.spice
.include monitor.spice

.param trim2=1 trim1=0 trim0=0

* tester supply is 1.2 V whatever the corner's rail
.param tester={1.2 + 0}

* force sweep in test mode, exit at 560 us, then the rail sweep from the corner's rail
Vtest test_level 0 PWL(0 1 560u 1 561u 0)
Vforce force_source 0 PWL(0 0 10u {tester} 30u {tester} 40u 1.15 520u 1.03 530u {tester})
Vrail rail 0 PWL(0 0 10u {tester} 600u {tester} 610u {vdd} 660u {vdd} 670u 1.15 1150u 1.03)
Bhalf half 0 V = v(vdd) / 2

.control
save v(vdd) v(force) v(tout) v(half) v(xdut.bad)
tran 20n 1160u 0 100n
meas tran force_decision when v(tout)=v(half) fall=1 td=30u
meas tran force_trip find v(force) at=$&force_decision
meas tran rail_decision when v(xdut.bad)=v(half) rise=1 td=660u
meas tran rail_trip find v(vdd) at=$&rail_decision
let error = 1e3 * (force_trip - rail_trip)
echo "error_mv = $&error"
.endc
.end
