* Fujrel stacked gain stage

.subckt fujrel_stack_gain VDD VSS OUT1 PBIAS GATE3 MID OUT2
* stacked pair on OUT1
XM2 OUT2 OUT1 MID VSS sg13_lv_nmos w=6u l=12u ; W/L 0.5 in weak inversion, 72 um2 to keep its gate charge off OUT1
XM1 MID OUT1 VSS VSS sg13_lv_nmos w=0.3u l=40u ; narrow and long, sets the threshold near 0.5 V

* load
XI1 OUT2 PBIAS VDD VDD sg13_lv_pmos w=2u l=4u ; one bias unit

* bounded injector
XMB SOURCE3 PBIAS VDD VDD sg13_lv_pmos w=2u l=4u ; caps M3 at one unit when BAD
XM3 MID GATE3 SOURCE3 VDD sg13_lv_pmos w=0.5u l=8u ; long for low gm

* leakage towards BAD with the bias off
XLEAK OUT2 VSS VSS VSS sg13_lv_nmos w=1u l=0.5u

* estimated wire loads
Cw_mid MID VSS 3f
Cw_source3 SOURCE3 VSS 2f
Cw_out2 OUT2 VSS 3f
.ends fujrel_stack_gain

.subckt fujrel_stack_loop VDD VSS MID PBIAS GATE3
* replica of the stack at the trip
XRS1 GATE_REP PBIAS RS1 VDD sg13_lv_pmos w=2u l=4u ; two units in series, half current
XRS2 RS1 PBIAS VDD VDD sg13_lv_pmos w=2u l=4u
XMR2 GATE_REP GATE_REP REP VSS sg13_lv_nmos w=3u l=12u ; M2 at half width and half current
XMR1A REP GATE_REP MR1A VSS sg13_lv_nmos w=0.3u l=40u ; three M1 in series, a third of its density
XMR1B MR1A GATE_REP MR1B VSS sg13_lv_nmos w=0.3u l=40u
XMR1C MR1B GATE_REP VSS VSS sg13_lv_nmos w=0.3u l=40u

* sense pair and tail
XTS1 TAIL PBIAS TS1 VDD sg13_lv_pmos w=2u l=4u ; two units in series, half current
XTS2 TS1 PBIAS VDD VDD sg13_lv_pmos w=2u l=4u
XPA DRAIN_A MID TAIL VDD sg13_lv_pmos w=2u l=2u
XPB DRAIN_B REP TAIL VDD sg13_lv_pmos w=2u l=2u

* fold to the output
XNA DRAIN_A DRAIN_A VSS VSS sg13_lv_nmos w=1u l=4u
XNAO GATE3 DRAIN_A VSS VSS sg13_lv_nmos w=1u l=4u
XNB DRAIN_B DRAIN_B VSS VSS sg13_lv_nmos w=1u l=4u
XNBO MIRROR DRAIN_B VSS VSS sg13_lv_nmos w=1u l=4u
XPM MIRROR MIRROR VDD VDD sg13_lv_pmos w=2u l=4u
XPMO GATE3 MIRROR VDD VDD sg13_lv_pmos w=2u l=4u

* dominant pole
XRF GATE3 CF_TOP VSS rsil w=0.5u l=100u ; 200 squares
XCF CF_TOP VDD cap_cmim w=27u l=27u ; about 1.1 pF to VDD, sets the crossover alone

* estimated wire loads
Cw_gate_rep GATE_REP VSS 2f
Cw_rep REP VSS 3f
Cw_tail TAIL VSS 2f
Cw_drain_a DRAIN_A VSS 2f
Cw_drain_b DRAIN_B VSS 2f
Cw_mirror MIRROR VSS 2f
Cw_gate3 GATE3 VSS 3f
.ends fujrel_stack_loop

.subckt fujrel_stack VDD VSS OUT1 NBIAS PBIAS OUT2
* NBIAS is not used, and stays for the core's port list.
XGAIN VDD VSS OUT1 PBIAS GATE3 MID OUT2 fujrel_stack_gain
XLOOP VDD VSS MID PBIAS GATE3 fujrel_stack_loop
.ends fujrel_stack
