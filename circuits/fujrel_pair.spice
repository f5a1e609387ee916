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
XCT OUT1 TAP INT VSS sg13_lv_nmos w=8u l=2u ; 20 times the input W/L, leaves about 0.1 V on each device below OUT1
XCR DIODE VREF INR VSS sg13_lv_nmos w=8u l=2u ; 20 times the input W/L, leaves about 0.1 V on each device below OUT1

* mirror load, diode on the VREF side
XLD LD DIODE VDD VDD sg13_lv_pmos w=2u l=13u ; 26 um2 for offset
XLO LO DIODE VDD VDD sg13_lv_pmos w=2u l=13u ; 26 um2 for offset
XKD DIODE DIODE LD VDD sg13_lv_pmos w=8u l=1u ; self-cascode, 50 times the W/L, holds LD about 0.19 V below VDD
XKO OUT1 DIODE LO VDD sg13_lv_pmos w=8u l=1u ; self-cascode, 50 times the W/L, holds LO about 0.19 V below VDD

* OUT1 clamp while BAD
* Sink OUT1 into TAIL once it rises past VREF, because from near VDD the recovery through the stack's M2 makes the rising trip late.
* It carries about 1.6 nA at the balance (7 nA at fast_hot), and its current stays inside the tail's.
XCL TAIL OUT1 OUT1 VSS sg13_lv_nmos w=0.15u l=60u ; W/L an eightieth of the inputs', holds OUT1 near 0.8 V at the rising trip

.ends fujrel_pair
