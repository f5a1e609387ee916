* Fujrel trip divider

* One code's tap gate: a three-input NAND of the code's bit levels, its inverter, and the transmission gate from
* the code's tap S to TAP. The divider places it once for each of the eight codes.
.subckt fujrel_divider_gate VDD VSS A B C S TAP
XMDA SELB A DA VSS sg13_lv_nmos w=1u l=0.13u ; three in series
XMDB DA B DB VSS sg13_lv_nmos w=1u l=0.13u
XMDC DB C VSS VSS sg13_lv_nmos w=1u l=0.13u
XMDPA SELB A VDD VDD sg13_lv_pmos w=1u l=0.13u
XMDPB SELB B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMDPC SELB C VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSN SEL SELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSP SEL SELB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMGN TAP SEL S VSS sg13_lv_nmos w=1u l=0.13u ; weak near 0.6 V with body effect
XMGP TAP SELB S VDD sg13_lv_pmos w=2u l=0.13u ; carries most of the tap, keeps Ron well under 100 kohm
.ends fujrel_divider_gate

.subckt fujrel_divider VDD VSS FORCE TEST_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BAD TAP

* supply select
XMTEN TEST_ENB TEST_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMTEP TEST_ENB TEST_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMVDD TOP TEST_EN VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 ; wide, so its drop at 0.5 uA is about 0.1 mV
XMFORCE TOP TEST_ENB FORCE VDD sg13_lv_pmos w=10u l=0.13u ng=2 ; copy of XMVDD for the tester match

* hysteresis segment, 7 units
* Every ratio is built from equal units, because the mismatch library moves each resistor by its own sigma.
XR1 S1 VSS VSS rhigh w=0.5u l=4.225u ; 14.0 kohm at tt with both end resistances, so 171 units draw 0.5 uA at 1.2 V
XR2 S2 S1 VSS rhigh w=0.5u l=4.225u
XR3 S3 S2 VSS rhigh w=0.5u l=4.225u
XR4 S4 S3 VSS rhigh w=0.5u l=4.225u
XR5 S5 S4 VSS rhigh w=0.5u l=4.225u
XR6 S6 S5 VSS rhigh w=0.5u l=4.225u
XR7 S7 S6 VSS rhigh w=0.5u l=4.225u

* lower string, code 0 taps S91
XR8 S8 S7 VSS rhigh w=0.5u l=4.225u
XR9 S9 S8 VSS rhigh w=0.5u l=4.225u
XR10 S10 S9 VSS rhigh w=0.5u l=4.225u
XR11 S11 S10 VSS rhigh w=0.5u l=4.225u
XR12 S12 S11 VSS rhigh w=0.5u l=4.225u
XR13 S13 S12 VSS rhigh w=0.5u l=4.225u
XR14 S14 S13 VSS rhigh w=0.5u l=4.225u
XR15 S15 S14 VSS rhigh w=0.5u l=4.225u
XR16 S16 S15 VSS rhigh w=0.5u l=4.225u
XR17 S17 S16 VSS rhigh w=0.5u l=4.225u
XR18 S18 S17 VSS rhigh w=0.5u l=4.225u
XR19 S19 S18 VSS rhigh w=0.5u l=4.225u
XR20 S20 S19 VSS rhigh w=0.5u l=4.225u
XR21 S21 S20 VSS rhigh w=0.5u l=4.225u
XR22 S22 S21 VSS rhigh w=0.5u l=4.225u
XR23 S23 S22 VSS rhigh w=0.5u l=4.225u
XR24 S24 S23 VSS rhigh w=0.5u l=4.225u
XR25 S25 S24 VSS rhigh w=0.5u l=4.225u
XR26 S26 S25 VSS rhigh w=0.5u l=4.225u
XR27 S27 S26 VSS rhigh w=0.5u l=4.225u
XR28 S28 S27 VSS rhigh w=0.5u l=4.225u
XR29 S29 S28 VSS rhigh w=0.5u l=4.225u
XR30 S30 S29 VSS rhigh w=0.5u l=4.225u
XR31 S31 S30 VSS rhigh w=0.5u l=4.225u
XR32 S32 S31 VSS rhigh w=0.5u l=4.225u
XR33 S33 S32 VSS rhigh w=0.5u l=4.225u
XR34 S34 S33 VSS rhigh w=0.5u l=4.225u
XR35 S35 S34 VSS rhigh w=0.5u l=4.225u
XR36 S36 S35 VSS rhigh w=0.5u l=4.225u
XR37 S37 S36 VSS rhigh w=0.5u l=4.225u
XR38 S38 S37 VSS rhigh w=0.5u l=4.225u
XR39 S39 S38 VSS rhigh w=0.5u l=4.225u
XR40 S40 S39 VSS rhigh w=0.5u l=4.225u
XR41 S41 S40 VSS rhigh w=0.5u l=4.225u
XR42 S42 S41 VSS rhigh w=0.5u l=4.225u
XR43 S43 S42 VSS rhigh w=0.5u l=4.225u
XR44 S44 S43 VSS rhigh w=0.5u l=4.225u
XR45 S45 S44 VSS rhigh w=0.5u l=4.225u
XR46 S46 S45 VSS rhigh w=0.5u l=4.225u
XR47 S47 S46 VSS rhigh w=0.5u l=4.225u
XR48 S48 S47 VSS rhigh w=0.5u l=4.225u
XR49 S49 S48 VSS rhigh w=0.5u l=4.225u
XR50 S50 S49 VSS rhigh w=0.5u l=4.225u
XR51 S51 S50 VSS rhigh w=0.5u l=4.225u
XR52 S52 S51 VSS rhigh w=0.5u l=4.225u
XR53 S53 S52 VSS rhigh w=0.5u l=4.225u
XR54 S54 S53 VSS rhigh w=0.5u l=4.225u
XR55 S55 S54 VSS rhigh w=0.5u l=4.225u
XR56 S56 S55 VSS rhigh w=0.5u l=4.225u
XR57 S57 S56 VSS rhigh w=0.5u l=4.225u
XR58 S58 S57 VSS rhigh w=0.5u l=4.225u
XR59 S59 S58 VSS rhigh w=0.5u l=4.225u
XR60 S60 S59 VSS rhigh w=0.5u l=4.225u
XR61 S61 S60 VSS rhigh w=0.5u l=4.225u
XR62 S62 S61 VSS rhigh w=0.5u l=4.225u
XR63 S63 S62 VSS rhigh w=0.5u l=4.225u
XR64 S64 S63 VSS rhigh w=0.5u l=4.225u
XR65 S65 S64 VSS rhigh w=0.5u l=4.225u
XR66 S66 S65 VSS rhigh w=0.5u l=4.225u
XR67 S67 S66 VSS rhigh w=0.5u l=4.225u
XR68 S68 S67 VSS rhigh w=0.5u l=4.225u
XR69 S69 S68 VSS rhigh w=0.5u l=4.225u
XR70 S70 S69 VSS rhigh w=0.5u l=4.225u
XR71 S71 S70 VSS rhigh w=0.5u l=4.225u
XR72 S72 S71 VSS rhigh w=0.5u l=4.225u
XR73 S73 S72 VSS rhigh w=0.5u l=4.225u
XR74 S74 S73 VSS rhigh w=0.5u l=4.225u
XR75 S75 S74 VSS rhigh w=0.5u l=4.225u
XR76 S76 S75 VSS rhigh w=0.5u l=4.225u
XR77 S77 S76 VSS rhigh w=0.5u l=4.225u
XR78 S78 S77 VSS rhigh w=0.5u l=4.225u
XR79 S79 S78 VSS rhigh w=0.5u l=4.225u
XR80 S80 S79 VSS rhigh w=0.5u l=4.225u
XR81 S81 S80 VSS rhigh w=0.5u l=4.225u
XR82 S82 S81 VSS rhigh w=0.5u l=4.225u
XR83 S83 S82 VSS rhigh w=0.5u l=4.225u
XR84 S84 S83 VSS rhigh w=0.5u l=4.225u
XR85 S85 S84 VSS rhigh w=0.5u l=4.225u
XR86 S86 S85 VSS rhigh w=0.5u l=4.225u
XR87 S87 S86 VSS rhigh w=0.5u l=4.225u
XR88 S88 S87 VSS rhigh w=0.5u l=4.225u
XR89 S89 S88 VSS rhigh w=0.5u l=4.225u
XR90 S90 S89 VSS rhigh w=0.5u l=4.225u
XR91 S91 S90 VSS rhigh w=0.5u l=4.225u

* trim span, taps S91 to S98, 10.8 to 12.3 mV of trip a step by the ratios
XR92 S92 S91 VSS rhigh w=0.5u l=4.225u
XR93 S93 S92 VSS rhigh w=0.5u l=4.225u
XR94 S94 S93 VSS rhigh w=0.5u l=4.225u
XR95 S95 S94 VSS rhigh w=0.5u l=4.225u
XR96 S96 S95 VSS rhigh w=0.5u l=4.225u
XR97 S97 S96 VSS rhigh w=0.5u l=4.225u
XR98 S98 S97 VSS rhigh w=0.5u l=4.225u

* upper string
XR99 S99 S98 VSS rhigh w=0.5u l=4.225u
XR100 S100 S99 VSS rhigh w=0.5u l=4.225u
XR101 S101 S100 VSS rhigh w=0.5u l=4.225u
XR102 S102 S101 VSS rhigh w=0.5u l=4.225u
XR103 S103 S102 VSS rhigh w=0.5u l=4.225u
XR104 S104 S103 VSS rhigh w=0.5u l=4.225u
XR105 S105 S104 VSS rhigh w=0.5u l=4.225u
XR106 S106 S105 VSS rhigh w=0.5u l=4.225u
XR107 S107 S106 VSS rhigh w=0.5u l=4.225u
XR108 S108 S107 VSS rhigh w=0.5u l=4.225u
XR109 S109 S108 VSS rhigh w=0.5u l=4.225u
XR110 S110 S109 VSS rhigh w=0.5u l=4.225u
XR111 S111 S110 VSS rhigh w=0.5u l=4.225u
XR112 S112 S111 VSS rhigh w=0.5u l=4.225u
XR113 S113 S112 VSS rhigh w=0.5u l=4.225u
XR114 S114 S113 VSS rhigh w=0.5u l=4.225u
XR115 S115 S114 VSS rhigh w=0.5u l=4.225u
XR116 S116 S115 VSS rhigh w=0.5u l=4.225u
XR117 S117 S116 VSS rhigh w=0.5u l=4.225u
XR118 S118 S117 VSS rhigh w=0.5u l=4.225u
XR119 S119 S118 VSS rhigh w=0.5u l=4.225u
XR120 S120 S119 VSS rhigh w=0.5u l=4.225u
XR121 S121 S120 VSS rhigh w=0.5u l=4.225u
XR122 S122 S121 VSS rhigh w=0.5u l=4.225u
XR123 S123 S122 VSS rhigh w=0.5u l=4.225u
XR124 S124 S123 VSS rhigh w=0.5u l=4.225u
XR125 S125 S124 VSS rhigh w=0.5u l=4.225u
XR126 S126 S125 VSS rhigh w=0.5u l=4.225u
XR127 S127 S126 VSS rhigh w=0.5u l=4.225u
XR128 S128 S127 VSS rhigh w=0.5u l=4.225u
XR129 S129 S128 VSS rhigh w=0.5u l=4.225u
XR130 S130 S129 VSS rhigh w=0.5u l=4.225u
XR131 S131 S130 VSS rhigh w=0.5u l=4.225u
XR132 S132 S131 VSS rhigh w=0.5u l=4.225u
XR133 S133 S132 VSS rhigh w=0.5u l=4.225u
XR134 S134 S133 VSS rhigh w=0.5u l=4.225u
XR135 S135 S134 VSS rhigh w=0.5u l=4.225u
XR136 S136 S135 VSS rhigh w=0.5u l=4.225u
XR137 S137 S136 VSS rhigh w=0.5u l=4.225u
XR138 S138 S137 VSS rhigh w=0.5u l=4.225u
XR139 S139 S138 VSS rhigh w=0.5u l=4.225u
XR140 S140 S139 VSS rhigh w=0.5u l=4.225u
XR141 S141 S140 VSS rhigh w=0.5u l=4.225u
XR142 S142 S141 VSS rhigh w=0.5u l=4.225u
XR143 S143 S142 VSS rhigh w=0.5u l=4.225u
XR144 S144 S143 VSS rhigh w=0.5u l=4.225u
XR145 S145 S144 VSS rhigh w=0.5u l=4.225u
XR146 S146 S145 VSS rhigh w=0.5u l=4.225u
XR147 S147 S146 VSS rhigh w=0.5u l=4.225u
XR148 S148 S147 VSS rhigh w=0.5u l=4.225u
XR149 S149 S148 VSS rhigh w=0.5u l=4.225u
XR150 S150 S149 VSS rhigh w=0.5u l=4.225u
XR151 S151 S150 VSS rhigh w=0.5u l=4.225u
XR152 S152 S151 VSS rhigh w=0.5u l=4.225u
XR153 S153 S152 VSS rhigh w=0.5u l=4.225u
XR154 S154 S153 VSS rhigh w=0.5u l=4.225u
XR155 S155 S154 VSS rhigh w=0.5u l=4.225u
XR156 S156 S155 VSS rhigh w=0.5u l=4.225u
XR157 S157 S156 VSS rhigh w=0.5u l=4.225u
XR158 S158 S157 VSS rhigh w=0.5u l=4.225u
XR159 S159 S158 VSS rhigh w=0.5u l=4.225u
XR160 S160 S159 VSS rhigh w=0.5u l=4.225u
XR161 S161 S160 VSS rhigh w=0.5u l=4.225u
XR162 S162 S161 VSS rhigh w=0.5u l=4.225u
XR163 S163 S162 VSS rhigh w=0.5u l=4.225u
XR164 S164 S163 VSS rhigh w=0.5u l=4.225u
XR165 S165 S164 VSS rhigh w=0.5u l=4.225u
XR166 S166 S165 VSS rhigh w=0.5u l=4.225u
XR167 S167 S166 VSS rhigh w=0.5u l=4.225u
XR168 S168 S167 VSS rhigh w=0.5u l=4.225u
XR169 S169 S168 VSS rhigh w=0.5u l=4.225u

* fine trim at the top of the string: a fixed half unit, the TRIM3 half unit and the TRIM4 unit, 171 units in all
* A half unit is two equal units in parallel, so every ratio is still built from equal units. Shorting the half
* unit lowers the falling trip point by 0.6 x 0.5 / (91 + code), 3.1 to 3.3 mV, and the unit by twice that.
XR170A S170 S169 VSS rhigh w=0.5u l=4.225u
XR170B S170 S169 VSS rhigh w=0.5u l=4.225u
XR171A S171 S170 VSS rhigh w=0.5u l=4.225u
XR171B S171 S170 VSS rhigh w=0.5u l=4.225u
XR172 TOP S171 VSS rhigh w=0.5u l=4.225u
XMF3 S171 T3B S170 VDD sg13_lv_pmos w=30u l=0.13u ng=6 ; near VDD, so a PMOS with its gate at 0; about 65 ohm, so both switches in series move the trip under 0.2 mV
XMF4 TOP T4B S171 VDD sg13_lv_pmos w=30u l=0.13u ng=6 ; copy of XMF3

* hysteresis bypass
XMBYP S7 BAD VSS VSS sg13_lv_nmos w=2u l=0.13u ; well under 1 kohm on, against 14 kohm a unit

* trim inverters
XMIN0 T0B TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP0 T0B TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN1 T1B TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP1 T1B TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN2 T2B TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP2 T2B TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN3 T3B TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP3 T3B TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN4 T4B TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP4 T4B TRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u

* tap gates: code c taps S(91 + c), selected when TRIM2..0 equals c
XG0 VDD VSS T2B T1B T0B S91 TAP fujrel_divider_gate
XG1 VDD VSS T2B T1B TRIM0 S92 TAP fujrel_divider_gate
XG2 VDD VSS T2B TRIM1 T0B S93 TAP fujrel_divider_gate
XG3 VDD VSS T2B TRIM1 TRIM0 S94 TAP fujrel_divider_gate
XG4 VDD VSS TRIM2 T1B T0B S95 TAP fujrel_divider_gate
XG5 VDD VSS TRIM2 T1B TRIM0 S96 TAP fujrel_divider_gate
XG6 VDD VSS TRIM2 TRIM1 T0B S97 TAP fujrel_divider_gate
XG7 VDD VSS TRIM2 TRIM1 TRIM0 S98 TAP fujrel_divider_gate

.ends fujrel_divider
