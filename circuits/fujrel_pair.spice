* Fujrel input pair

.subckt fujrel_pair VDD VSS TAP VREF NBIAS OUT1
* tail, five bias units
XT1 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=4u
XT2 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=4u
XT3 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=4u
XT4 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=4u
XT5 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=4u

* input pair
XINT INT TAP TAIL VSS sg13_lv_nmos w=2u l=10u ; 20 um2 for offset, W/L 0.2 for gm near weak inversion
XINR INR VREF TAIL VSS sg13_lv_nmos w=2u l=10u ; 20 um2 for offset, W/L 0.2 for gm near weak inversion

* cascodes on the inputs
* Their gates share the inputs' gates, so no bias branch is needed, and the input drains sit a fixed step above TAIL whatever the rail.
* Without them the 120 mV rail change between the tester and the trip reaches the diode-side drain and moves the trip by about 3.5 mV.
XCT OUT1 TAP INT VSS sg13_lv_nmos w=6u l=2u ; 15 times the input W/L, holds INT 75 to 130 mV above TAIL
XCR DIODE VREF INR VSS sg13_lv_nmos w=6u l=2u ; 15 times the input W/L, holds INR 75 to 130 mV above TAIL

* mirror load, diode on the VREF side
XLD LD DIODE VDD VDD sg13_lv_pmos w=4u l=6.5u ; 26 um2 for offset, W/L 0.6 so that DIODE keeps XCR saturated at ss and 85 C
XLO LO DIODE VDD VDD sg13_lv_pmos w=4u l=6.5u ; 26 um2 for offset, W/L 0.6 so that DIODE keeps XCR saturated at ss and 85 C
XKD DIODE DIODE LD VDD sg13_lv_pmos w=8u l=1u ; self-cascode, 13 times the W/L, holds LD 75 to 120 mV below VDD
XKO OUT1 DIODE LO VDD sg13_lv_pmos w=8u l=1u ; self-cascode, 13 times the W/L, holds LO 75 to 120 mV below VDD

.ends fujrel_pair
