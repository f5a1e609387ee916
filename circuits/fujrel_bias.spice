* Fujrel beta-multiplier bias

.subckt fujrel_bias VDD VSS NBIAS PBIAS BIAS_OK

* PMOS mirror
XMP1 PBIAS PBIAS VDD VDD sg13_lv_pmos w=2u l=4u ; the PBIAS unit, 4u long for matching
XMP2 NBIAS PBIAS VDD VDD sg13_lv_pmos w=2u l=4u ; the PBIAS unit, 4u long for matching

* NMOS pair, 1 to 4 in weak inversion
XMN1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=1u l=4u ; the NBIAS unit
XMN2A X NBIAS RS VSS sg13_lv_nmos w=1u l=4u ; four units set about 100 nA over 469k
XMN2B X NBIAS RS VSS sg13_lv_nmos w=1u l=4u
XMN2C X NBIAS RS VSS sg13_lv_nmos w=1u l=4u
XMN2D X NBIAS RS VSS sg13_lv_nmos w=1u l=4u

* cascode on the four units
* The 4 um long NMOS gain about 4 % of current per 100 mV of drain voltage, so X is held at 0.2 to 0.3 V whatever the rail.
* Its gate comes from a branch of its own, because a cascode diode stacked on the NBIAS diode holds the loop off full current up to about a 0.9 V rail.
XMC PBIAS VC X VSS sg13_lv_nmos w=4u l=1u ; wide, so X sits about 0.2 V below VC

* cascode gate, two diodes on a quarter unit
XMV1 VC PBIAS V1 VDD sg13_lv_pmos w=2u l=4u ; four series PBIAS units, about 25 nA
XMV2 V1 PBIAS V2 VDD sg13_lv_pmos w=2u l=4u
XMV3 V2 PBIAS V3 VDD sg13_lv_pmos w=2u l=4u
XMV4 V3 PBIAS VDD VDD sg13_lv_pmos w=2u l=4u
XMVC VC VC VM VSS sg13_lv_nmos w=0.3u l=1u ; same length as XMC, so VC tracks its gate voltage
XMVN VM VM VSS VSS sg13_lv_nmos w=1u l=4u ; the NBIAS unit, lifts X above the pair's saturation voltage

* rppd resistor, 18 equal units of about 100 squares
XR1 RS R1 VSS rppd w=0.5u l=51u ; rppd for its low spread and temperature drift
XR2 R1 R2 VSS rppd w=0.5u l=51u
XR3 R2 R3 VSS rppd w=0.5u l=51u
XR4 R3 R4 VSS rppd w=0.5u l=51u
XR5 R4 R5 VSS rppd w=0.5u l=51u
XR6 R5 R6 VSS rppd w=0.5u l=51u
XR7 R6 R7 VSS rppd w=0.5u l=51u
XR8 R7 R8 VSS rppd w=0.5u l=51u
XR9 R8 R9 VSS rppd w=0.5u l=51u
XR10 R9 R10 VSS rppd w=0.5u l=51u
XR11 R10 R11 VSS rppd w=0.5u l=51u
XR12 R11 R12 VSS rppd w=0.5u l=51u
XR13 R12 R13 VSS rppd w=0.5u l=51u
XR14 R13 R14 VSS rppd w=0.5u l=51u
XR15 R14 R15 VSS rppd w=0.5u l=51u
XR16 R15 R16 VSS rppd w=0.5u l=51u
XR17 R16 R17 VSS rppd w=0.5u l=51u
XR18 R17 VSS VSS rppd w=0.5u l=51u

* dead-loop detector
* DEAD is a static inverter of the loop current, so it holds no state from an earlier ramp or a collapse.
* Its pull-up has its gate at VSS, because a PMOS gate on NBIAS couples the rising rail into NBIAS.
XMDU1 DEAD VSS DU1 VDD sg13_lv_pmos w=0.15u l=100u ; three in series, about 20 nA
XMDU2 DU1 VSS DU2 VDD sg13_lv_pmos w=0.15u l=100u
XMDU3 DU2 VSS VDD VDD sg13_lv_pmos w=0.15u l=100u
XMDD1 DEAD NBIAS DD1 VSS sg13_lv_nmos w=1u l=4u ; two series units, win once the loop carries about 40 % of its current
XMDD2 DD1 NBIAS VSS VSS sg13_lv_nmos w=1u l=4u
XCD VDD DEAD cap_cmim w=8.2u l=8.2u ; 100 fF, lifts DEAD with a fast ramp, which the weak pull-up cannot follow

* start-up injector
* It draws current through the PBIAS diode while DEAD is high, and its gate sits near VSS once the loop runs.
XMST PBIAS DEAD VSS VSS sg13_lv_nmos w=0.15u l=4u ; long, to limit the kick at a high rail

* stack replica against three quarters of I1
* The stack's M1 carries I1 and the injector's unit while BAD, and the replica carries half of the mean, 1.5 x I1.
XMRA1 REPLICA PBIAS RPA1 VDD sg13_lv_pmos w=2u l=4u ; three chains of four series units, 3/4 of I1
XMRA2 RPA1 PBIAS RPA2 VDD sg13_lv_pmos w=2u l=4u
XMRA3 RPA2 PBIAS RPA3 VDD sg13_lv_pmos w=2u l=4u
XMRA4 RPA3 PBIAS VDD VDD sg13_lv_pmos w=2u l=4u
XMRB1 REPLICA PBIAS RPB1 VDD sg13_lv_pmos w=2u l=4u
XMRB2 RPB1 PBIAS RPB2 VDD sg13_lv_pmos w=2u l=4u
XMRB3 RPB2 PBIAS RPB3 VDD sg13_lv_pmos w=2u l=4u
XMRB4 RPB3 PBIAS VDD VDD sg13_lv_pmos w=2u l=4u
XMRC1 REPLICA PBIAS RPC1 VDD sg13_lv_pmos w=2u l=4u
XMRC2 RPC1 PBIAS RPC2 VDD sg13_lv_pmos w=2u l=4u
XMRC3 RPC2 PBIAS RPC3 VDD sg13_lv_pmos w=2u l=4u
XMRC4 RPC3 PBIAS VDD VDD sg13_lv_pmos w=2u l=4u
XMR2 REPLICA VDD RN1 VSS sg13_lv_nmos w=2u l=8u ; wider than half the stack's M2, which let BIAS_OK rise early on a 10 us ramp
XMR1 RN1 VDD VSS VSS sg13_lv_nmos w=0.15u l=100u ; weak, so BIAS_OK waits for a rail at which the stack reads BAD

* read REPLICA against VDD
* REPLICA settles a few hundred millivolts above VSS once the replica wins, so a PMOS reads it from VDD.
XMS1 STRONG REPLICA VDD VDD sg13_lv_pmos w=0.15u l=4u ; weak, so a starved bias at a low rail reads as weak
XMS2 STRONG NBIAS SS1 VSS sg13_lv_nmos w=1u l=4u ; four series units, about 25 nA
XMS3 SS1 NBIAS SS2 VSS sg13_lv_nmos w=1u l=4u
XMS4 SS2 NBIAS SS3 VSS sg13_lv_nmos w=1u l=4u
XMS5 SS3 NBIAS VSS VSS sg13_lv_nmos w=1u l=4u

* combine
* The gates are 0.5 to 1 um long, where sg13_lv devices conduct far more at a 0.4 V rail than at 0.13 um.
XMLN LIVE DEAD VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMLP LIVE DEAD VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMG1N OK_N LIVE GX VSS sg13_lv_nmos w=0.3u l=0.5u
XMG2N GX STRONG VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMG1P OK_N LIVE VDD VDD sg13_lv_pmos w=1.2u l=0.5u ; wide, to lift OK_N from a 0.35 V rail at slow_cold
XMG2P OK_N STRONG VDD VDD sg13_lv_pmos w=1.2u l=0.5u
XMI3N BIAS_OK OK_N VSS VSS sg13_lv_nmos w=0.6u l=1u
XMI4N BIAS_OK DEAD VSS VSS sg13_lv_nmos w=0.6u l=1u ; DEAD rises with the rail, so BIAS_OK falls before OK_N can
XMI3P BIAS_OK OK_N BP VDD sg13_lv_pmos w=0.6u l=0.5u
XMI4P BP DEAD VDD VDD sg13_lv_pmos w=0.6u l=0.5u


.ends fujrel_bias
