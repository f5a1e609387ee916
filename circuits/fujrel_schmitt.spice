* Fujrel output Schmitt trigger

.subckt fujrel_schmitt VDD VSS OUT2 TEST_EN BAD TOUT

* Schmitt stage on OUT2
XMN1 NX OUT2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; short, long lv NMOS leak far more below threshold
XMN2 SB OUT2 NX VSS sg13_lv_nmos w=0.3u l=0.13u
XMN3 VDD SB NX VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum, the skew already lifts the rising threshold
XMP1 PX OUT2 VDD VDD sg13_lv_pmos w=3u l=0.13u ; ten times XMN1, so a mid-rail OUT2 reads as BAD
XMP2 SB OUT2 PX VDD sg13_lv_pmos w=3u l=0.13u
XMP3 VSS SB PX VDD sg13_lv_pmos w=0.5u l=0.13u ; sets the falling threshold against XMP1

* GOOD and BAD
XMGN GOOD SB VSS VSS sg13_lv_nmos w=2u l=0.13u ; low threshold, so a half-set SB still reads as BAD
XMGP GOOD SB VDD VDD sg13_lv_pmos w=0.3u l=1u ; long and narrow, weak below threshold
XMBN BAD GOOD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMBP BAD GOOD VDD VDD sg13_lv_pmos w=3u l=0.13u ; high threshold and fast assert edge

* power-up hold
* Couple BAD to the rail, because in deep subthreshold on a 10 us ramp the inverters cannot charge it in time.
XCBAD VDD BAD cap_cmim w=3u l=3u ; about 14 fF against the BAD load
XCSB VDD SB cap_cmim w=2u l=2u ; about 6 fF, holds SB high on a fast ramp

* test output gate
XMTA TOUTB GOOD NT VSS sg13_lv_nmos w=1u l=0.13u
XMTB NT TEST_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMTC TOUTB GOOD VDD VDD sg13_lv_pmos w=1u l=0.13u
XMTD TOUTB TEST_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMTN TOUT TOUTB VSS VSS sg13_lv_nmos w=2u l=0.13u ; 1 pF pad load
XMTP TOUT TOUTB VDD VDD sg13_lv_pmos w=4u l=0.13u ; 1 pF pad load

.ends fujrel_schmitt
