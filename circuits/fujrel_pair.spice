* Fujrel input pair

.subckt fujrel_pair VDD VSS TAP VREF NBIAS OUT1
* tail, five bias units
XT1 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=4u
XT2 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=4u
XT3 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=4u
XT4 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=4u
XT5 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=4u

* input pair
XINT OUT1 TAP TAIL VSS sg13_lv_nmos w=1u l=20u ; 20 um2 for offset, long for gain
XINR DIODE VREF TAIL VSS sg13_lv_nmos w=1u l=20u ; 20 um2 for offset, long for gain

* mirror load, diode on the VREF side
XLD DIODE DIODE VDD VDD sg13_lv_pmos w=2u l=13u ; VSG near 0.55 V puts OUT1 at the stack threshold
XLO OUT1 DIODE VDD VDD sg13_lv_pmos w=2u l=13u

* estimated wire loads
Cw_tail TAIL VSS 3f
Cw_diode DIODE VSS 3f
Cw_out1 OUT1 VSS 5f
.ends fujrel_pair
