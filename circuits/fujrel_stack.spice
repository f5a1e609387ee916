* Fujrel stacked gain stage

.subckt fujrel_stack VDD VSS OUT1 NBIAS PBIAS OUT2 LOOP GATE3
* NBIAS is not used, and stays for the core's port list.
* LOOP, the sense amplifier's output with Cf, and GATE3, M3's gate, are joined in the core and broken by the loop bench.

* stacked pair on OUT1
XM2 OUT2 OUT1 MID VSS sg13_lv_nmos w=1.2u l=12u ; W/L 0.1, a wide gate-source step that keeps M2 saturated under the lifted OUT1
XM1 MID OUT1 S1 VSS sg13_lv_nmos w=0.45u l=40u ; narrow and long, works 60 to 90 mV short of saturation

* M1's source resistor
* Its drop lifts the balanced OUT1 to 0.53 to 0.69 V, so that the pair's cascodes stay saturated at the fast corners.
* It follows rhigh over the bias's rppd, and so lifts OUT1 most with wcs passives, where M1's overdrive is least.
XRM1 S1 S2 VSS rhigh w=0.5u l=21u ; 14 units of 59 kohm, 106 to 155 mV at the balance
XRM2 S2 S3 VSS rhigh w=0.5u l=21u
XRM3 S3 S4 VSS rhigh w=0.5u l=21u
XRM4 S4 S5 VSS rhigh w=0.5u l=21u
XRM5 S5 S6 VSS rhigh w=0.5u l=21u
XRM6 S6 S7 VSS rhigh w=0.5u l=21u
XRM7 S7 S8 VSS rhigh w=0.5u l=21u
XRM8 S8 S9 VSS rhigh w=0.5u l=21u
XRM9 S9 S10 VSS rhigh w=0.5u l=21u
XRM10 S10 S11 VSS rhigh w=0.5u l=21u
XRM11 S11 S12 VSS rhigh w=0.5u l=21u
XRM12 S12 S13 VSS rhigh w=0.5u l=21u
XRM13 S13 S14 VSS rhigh w=0.5u l=21u
XRM14 S14 VSS VSS rhigh w=0.5u l=21u

* load
XI1 OUT2 PBIAS VDD VDD sg13_lv_pmos w=2u l=4u ; one bias unit

* bounded injector
XMB SOURCE3 PBIAS VDD VDD sg13_lv_pmos w=2u l=4u ; caps M3 at one unit when BAD
XM3 MID GATE3 SOURCE3 VDD sg13_lv_pmos w=0.5u l=8u ; long for low gm

* leakage towards BAD with the bias off
XLEAK OUT2 VSS VSS VSS sg13_lv_nmos w=1u l=0.5u

* replica of the stack at the trip
XRS1 GATE_REP PBIAS RS1 VDD sg13_lv_pmos w=2u l=4u ; two units in series, half current
XRS2 RS1 PBIAS VDD VDD sg13_lv_pmos w=2u l=4u
XMR2 GATE_REP GATE_REP REP VSS sg13_lv_nmos w=0.6u l=12u ; M2 at half width and half current
XMR1A REP GATE_REP MR1A VSS sg13_lv_nmos w=0.45u l=40u ; three M1 in series, a third of its density
XMR1B MR1A GATE_REP MR1B VSS sg13_lv_nmos w=0.45u l=40u
XMR1C MR1B GATE_REP MRS VSS sg13_lv_nmos w=0.45u l=40u
XRR1 MRS RR2 VSS rhigh w=0.5u l=21u ; three times M1's resistor at a third of its current, for the same drop
XRR2 RR2 RR3 VSS rhigh w=0.5u l=21u
XRR3 RR3 RR4 VSS rhigh w=0.5u l=21u
XRR4 RR4 RR5 VSS rhigh w=0.5u l=21u
XRR5 RR5 RR6 VSS rhigh w=0.5u l=21u
XRR6 RR6 RR7 VSS rhigh w=0.5u l=21u
XRR7 RR7 RR8 VSS rhigh w=0.5u l=21u
XRR8 RR8 RR9 VSS rhigh w=0.5u l=21u
XRR9 RR9 RR10 VSS rhigh w=0.5u l=21u
XRR10 RR10 RR11 VSS rhigh w=0.5u l=21u
XRR11 RR11 RR12 VSS rhigh w=0.5u l=21u
XRR12 RR12 RR13 VSS rhigh w=0.5u l=21u
XRR13 RR13 RR14 VSS rhigh w=0.5u l=21u
XRR14 RR14 RR15 VSS rhigh w=0.5u l=21u
XRR15 RR15 RR16 VSS rhigh w=0.5u l=21u
XRR16 RR16 RR17 VSS rhigh w=0.5u l=21u
XRR17 RR17 RR18 VSS rhigh w=0.5u l=21u
XRR18 RR18 RR19 VSS rhigh w=0.5u l=21u
XRR19 RR19 RR20 VSS rhigh w=0.5u l=21u
XRR20 RR20 RR21 VSS rhigh w=0.5u l=21u
XRR21 RR21 RR22 VSS rhigh w=0.5u l=21u
XRR22 RR22 RR23 VSS rhigh w=0.5u l=21u
XRR23 RR23 RR24 VSS rhigh w=0.5u l=21u
XRR24 RR24 RR25 VSS rhigh w=0.5u l=21u
XRR25 RR25 RR26 VSS rhigh w=0.5u l=21u
XRR26 RR26 RR27 VSS rhigh w=0.5u l=21u
XRR27 RR27 RR28 VSS rhigh w=0.5u l=21u
XRR28 RR28 RR29 VSS rhigh w=0.5u l=21u
XRR29 RR29 RR30 VSS rhigh w=0.5u l=21u
XRR30 RR30 RR31 VSS rhigh w=0.5u l=21u
XRR31 RR31 RR32 VSS rhigh w=0.5u l=21u
XRR32 RR32 RR33 VSS rhigh w=0.5u l=21u
XRR33 RR33 RR34 VSS rhigh w=0.5u l=21u
XRR34 RR34 RR35 VSS rhigh w=0.5u l=21u
XRR35 RR35 RR36 VSS rhigh w=0.5u l=21u
XRR36 RR36 RR37 VSS rhigh w=0.5u l=21u
XRR37 RR37 RR38 VSS rhigh w=0.5u l=21u
XRR38 RR38 RR39 VSS rhigh w=0.5u l=21u
XRR39 RR39 RR40 VSS rhigh w=0.5u l=21u
XRR40 RR40 RR41 VSS rhigh w=0.5u l=21u
XRR41 RR41 RR42 VSS rhigh w=0.5u l=21u
XRR42 RR42 VSS VSS rhigh w=0.5u l=21u

* tie MID to the replica
* With OUT1 low, M1 and M2 are off and MID has no conductance of its own, so the loop sees two integrators and
* limit-cycles. This channel holds MID at REP there, and damps the OUT2 pole and zero that MID sees at the trip.
* It carries no current once MID sits at REP, and its gate on GATE_REP makes it track M2 over the corners.
XTIE MID GATE_REP REP VSS sg13_lv_nmos w=1u l=12u ; five sixths of M2's width, so the loop's DC gain is 11 to 17 dB and it crosses over below the OUT2 step

* sense pair and tail
XTS1 TAIL PBIAS TS1 VDD sg13_lv_pmos w=2u l=4u ; four units in series, a quarter of the current
XTS2 TS1 PBIAS TS2 VDD sg13_lv_pmos w=2u l=4u
XTS3 TS2 PBIAS TS3 VDD sg13_lv_pmos w=2u l=4u
XTS4 TS3 PBIAS VDD VDD sg13_lv_pmos w=2u l=4u
XPA DRAIN_A MID TAIL VDD sg13_lv_pmos w=2u l=2u
XPB DRAIN_B REP TAIL VDD sg13_lv_pmos w=2u l=2u

* fold to the output
XNA DRAIN_A DRAIN_A VSS VSS sg13_lv_nmos w=1u l=4u
XNAO LOOP DRAIN_A VSS VSS sg13_lv_nmos w=1u l=4u
XNB DRAIN_B DRAIN_B VSS VSS sg13_lv_nmos w=1u l=4u
XNBO MIRROR DRAIN_B VSS VSS sg13_lv_nmos w=1u l=4u
XPM MIRROR MIRROR VDD VDD sg13_lv_pmos w=2u l=4u
XPMO LOOP MIRROR VDD VDD sg13_lv_pmos w=2u l=4u

* dominant pole
XRF LOOP CF_TOP VSS rsil w=0.5u l=100u ; 200 squares
XCF CF_TOP VDD cap_cmim w=7.5u l=7.5u ; about 84 fF to VDD

.ends fujrel_stack
