* Fujrel release delay

.subckt fujrel_delay VDD VSS BAD TEST_EN BIAS_OK PBIAS NRST

* charge current
XMI1 CAP PBIAS I1 VDD sg13_lv_pmos w=2u l=4u ; four series PBIAS units, about 25 nA
XMI2 I1 PBIAS I2 VDD sg13_lv_pmos w=2u l=4u
XMI3 I2 PBIAS I3 VDD sg13_lv_pmos w=2u l=4u
XMI4 I3 PBIAS VDD VDD sg13_lv_pmos w=2u l=4u

* timing capacitor
XCT CAP VSS cap_cmim w=32.6u l=32.6u ; 1.6 pF, about 60 us at slow_cold and 1.32 V

* clear on BAD outside test mode
XMB1N BAD_N BAD VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMB1P BAD_N BAD VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMB2N CLEAR BAD_N VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMB3N CLEAR TEST_EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMB2P CLEAR BAD_N BX VDD sg13_lv_pmos w=1.2u l=0.5u
XMB3P BX TEST_EN VDD VDD sg13_lv_pmos w=1.2u l=0.5u
XMS1 CAP CLEAR VSS VSS sg13_lv_nmos w=0.3u l=4u ; long for low leakage, but still a few nA at fast_hot, so CAP needs tens of nA

* clear while the bias is not good
XMO1N BIAS_N BIAS_OK VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMO1P BIAS_N BIAS_OK VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMS2 CAP BIAS_N VSS VSS sg13_lv_nmos w=0.3u l=4u ; as XMS1, a few nA of leakage at fast_hot

* threshold inverter
XMTN TRIP CAP VSS VSS sg13_lv_nmos w=0.3u l=1u ; plain inverter, its threshold follows VDD / 2
XMTP TRIP CAP VDD VDD sg13_lv_pmos w=1.2u l=1u ; four times the NMOS width for a VDD / 2 threshold
XCTRIP TRIP VSS cap_cmim w=3.65u l=3.65u ; 20 fF, so TRIP slews slowly enough for the solver on the slow CAP ramp

* square and gate with BIAS_OK
XMQN FULL TRIP VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; 0.5u, because a 0.13u stage on the slow TRIP edge stalled the time step
XMQP FULL TRIP VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMG1N NRST_N FULL GX VSS sg13_lv_nmos w=0.6u l=0.13u
XMG2N GX BIAS_OK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMG1P NRST_N FULL VDD VDD sg13_lv_pmos w=2.4u l=0.5u ; wide, to lift NRST_N from a 0.35 V rail at slow_cold
XMG2P NRST_N BIAS_OK VDD VDD sg13_lv_pmos w=2.4u l=0.5u

* NRST driver
XMDN NRST NRST_N VSS VSS sg13_lv_nmos w=2u l=1u ; 1u conducts about 60 times more than 0.13u at a 0.4 V rail at slow_cold
XMDP NRST NRST_N VDD VDD sg13_lv_pmos w=1u l=0.13u ; lifts 1 pF to half the rail in about 3.5 ns, narrow to keep NRST_N off VDD

.ends fujrel_delay
