* Fujrel stacked gain stage

.subckt fujrel_stack VDD VSS OUT1 NBIAS PBIAS OUT2 LOOP GATE3
* NBIAS is not used, and stays for the core's port list.
* LOOP, the sense amplifier's output with Cf, and GATE3, M3's gate, are joined in the core and broken by the loop bench.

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

* replica of the stack at the trip
XRS1 GATE_REP PBIAS RS1 VDD sg13_lv_pmos w=2u l=4u ; two units in series, half current
XRS2 RS1 PBIAS VDD VDD sg13_lv_pmos w=2u l=4u
XMR2 GATE_REP GATE_REP REP VSS sg13_lv_nmos w=3u l=12u ; M2 at half width and half current
XMR1A REP GATE_REP MR1A VSS sg13_lv_nmos w=0.3u l=40u ; three M1 in series, a third of its density
XMR1B MR1A GATE_REP MR1B VSS sg13_lv_nmos w=0.3u l=40u
XMR1C MR1B GATE_REP VSS VSS sg13_lv_nmos w=0.3u l=40u

* tie MID to the replica
* With OUT1 low, M1 and M2 are off and MID has no conductance of its own, so the loop sees two integrators and
* limit-cycles. This channel holds MID at REP there, and damps the OUT2 pole and zero that MID sees at the trip.
* It carries no current once MID sits at REP, and its gate on GATE_REP makes it track M2 over the corners.
XTIE MID GATE_REP REP VSS sg13_lv_nmos w=5u l=12u ; wide, so the loop's DC gain is 7 to 13 dB and it crosses over below the OUT2 step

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
