* Fujrel trip divider

.subckt fujrel_divider VDD VSS FORCE TEST_EN TRIM2 TRIM1 TRIM0 BAD TAP

* supply select
XMTEN TEST_ENB TEST_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMTEP TEST_ENB TEST_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMVDD TOP TEST_EN VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 ; wide, so its drop at 0.5 uA is about 0.1 mV
XMFORCE TOP TEST_ENB FORCE VDD sg13_lv_pmos w=10u l=0.13u ng=2 ; copy of XMVDD for the tester match

* hysteresis segment
* Every ratio is built from equal units, because the mismatch library moves each resistor by its own sigma.
XR1 S1 VSS VSS rhigh w=0.5u l=3u ; 7 squares, about 10 kohm or 8 mV of trip
XR2 S2 S1 VSS rhigh w=0.5u l=3u
XR3 S3 S2 VSS rhigh w=0.5u l=3u
XR4 S4 S3 VSS rhigh w=0.5u l=3u
XR5 S5 S4 VSS rhigh w=0.5u l=3u
XR6 S6 S5 VSS rhigh w=0.5u l=3u
XR7 S7 S6 VSS rhigh w=0.5u l=3u
XR8 S8 S7 VSS rhigh w=0.5u l=3u
XR9 S9 S8 VSS rhigh w=0.5u l=3u
XR10 S10 S9 VSS rhigh w=0.5u l=3u
XR11 S11 S10 VSS rhigh w=0.5u l=3u
XR12 S12 S11 VSS rhigh w=0.5u l=3u

* lower string
XR13 S13 S12 VSS rhigh w=0.5u l=3u
XR14 S14 S13 VSS rhigh w=0.5u l=3u
XR15 S15 S14 VSS rhigh w=0.5u l=3u
XR16 S16 S15 VSS rhigh w=0.5u l=3u
XR17 S17 S16 VSS rhigh w=0.5u l=3u
XR18 S18 S17 VSS rhigh w=0.5u l=3u
XR19 S19 S18 VSS rhigh w=0.5u l=3u
XR20 S20 S19 VSS rhigh w=0.5u l=3u
XR21 S21 S20 VSS rhigh w=0.5u l=3u
XR22 S22 S21 VSS rhigh w=0.5u l=3u
XR23 S23 S22 VSS rhigh w=0.5u l=3u
XR24 S24 S23 VSS rhigh w=0.5u l=3u
XR25 S25 S24 VSS rhigh w=0.5u l=3u
XR26 S26 S25 VSS rhigh w=0.5u l=3u
XR27 S27 S26 VSS rhigh w=0.5u l=3u
XR28 S28 S27 VSS rhigh w=0.5u l=3u
XR29 S29 S28 VSS rhigh w=0.5u l=3u
XR30 S30 S29 VSS rhigh w=0.5u l=3u
XR31 S31 S30 VSS rhigh w=0.5u l=3u
XR32 S32 S31 VSS rhigh w=0.5u l=3u
XR33 S33 S32 VSS rhigh w=0.5u l=3u
XR34 S34 S33 VSS rhigh w=0.5u l=3u
XR35 S35 S34 VSS rhigh w=0.5u l=3u
XR36 S36 S35 VSS rhigh w=0.5u l=3u
XR37 S37 S36 VSS rhigh w=0.5u l=3u
XR38 S38 S37 VSS rhigh w=0.5u l=3u
XR39 S39 S38 VSS rhigh w=0.5u l=3u
XR40 S40 S39 VSS rhigh w=0.5u l=3u
XR41 S41 S40 VSS rhigh w=0.5u l=3u
XR42 S42 S41 VSS rhigh w=0.5u l=3u
XR43 S43 S42 VSS rhigh w=0.5u l=3u
XR44 S44 S43 VSS rhigh w=0.5u l=3u
XR45 S45 S44 VSS rhigh w=0.5u l=3u
XR46 S46 S45 VSS rhigh w=0.5u l=3u
XR47 S47 S46 VSS rhigh w=0.5u l=3u
XR48 S48 S47 VSS rhigh w=0.5u l=3u
XR49 S49 S48 VSS rhigh w=0.5u l=3u
XR50 S50 S49 VSS rhigh w=0.5u l=3u
XR51 S51 S50 VSS rhigh w=0.5u l=3u
XR52 S52 S51 VSS rhigh w=0.5u l=3u
XR53 S53 S52 VSS rhigh w=0.5u l=3u
XR54 S54 S53 VSS rhigh w=0.5u l=3u
XR55 S55 S54 VSS rhigh w=0.5u l=3u
XR56 S56 S55 VSS rhigh w=0.5u l=3u
XR57 S57 S56 VSS rhigh w=0.5u l=3u
XR58 S58 S57 VSS rhigh w=0.5u l=3u
XR59 S59 S58 VSS rhigh w=0.5u l=3u
XR60 S60 S59 VSS rhigh w=0.5u l=3u
XR61 S61 S60 VSS rhigh w=0.5u l=3u
XR62 S62 S61 VSS rhigh w=0.5u l=3u
XR63 S63 S62 VSS rhigh w=0.5u l=3u
XR64 S64 S63 VSS rhigh w=0.5u l=3u
XR65 S65 S64 VSS rhigh w=0.5u l=3u
XR66 S66 S65 VSS rhigh w=0.5u l=3u
XR67 S67 S66 VSS rhigh w=0.5u l=3u
XR68 S68 S67 VSS rhigh w=0.5u l=3u
XR69 S69 S68 VSS rhigh w=0.5u l=3u
XR70 S70 S69 VSS rhigh w=0.5u l=3u
XR71 S71 S70 VSS rhigh w=0.5u l=3u
XR72 S72 S71 VSS rhigh w=0.5u l=3u
XR73 S73 S72 VSS rhigh w=0.5u l=3u
XR74 S74 S73 VSS rhigh w=0.5u l=3u
XR75 S75 S74 VSS rhigh w=0.5u l=3u
XR76 S76 S75 VSS rhigh w=0.5u l=3u
XR77 S77 S76 VSS rhigh w=0.5u l=3u
XR78 S78 S77 VSS rhigh w=0.5u l=3u
XR79 S79 S78 VSS rhigh w=0.5u l=3u
XR80 S80 S79 VSS rhigh w=0.5u l=3u
XR81 S81 S80 VSS rhigh w=0.5u l=3u
XR82 S82 S81 VSS rhigh w=0.5u l=3u
XR83 S83 S82 VSS rhigh w=0.5u l=3u
XR84 S84 S83 VSS rhigh w=0.5u l=3u
XR85 S85 S84 VSS rhigh w=0.5u l=3u
XR86 S86 S85 VSS rhigh w=0.5u l=3u
XR87 S87 S86 VSS rhigh w=0.5u l=3u
XR88 S88 S87 VSS rhigh w=0.5u l=3u
XR89 S89 S88 VSS rhigh w=0.5u l=3u
XR90 S90 S89 VSS rhigh w=0.5u l=3u
XR91 S91 S90 VSS rhigh w=0.5u l=3u
XR92 S92 S91 VSS rhigh w=0.5u l=3u
XR93 S93 S92 VSS rhigh w=0.5u l=3u
XR94 S94 S93 VSS rhigh w=0.5u l=3u
XR95 S95 S94 VSS rhigh w=0.5u l=3u
XR96 S96 S95 VSS rhigh w=0.5u l=3u
XR97 S97 S96 VSS rhigh w=0.5u l=3u
XR98 S98 S97 VSS rhigh w=0.5u l=3u
XR99 S99 S98 VSS rhigh w=0.5u l=3u
XR100 S100 S99 VSS rhigh w=0.5u l=3u
XR101 S101 S100 VSS rhigh w=0.5u l=3u
XR102 S102 S101 VSS rhigh w=0.5u l=3u
XR103 S103 S102 VSS rhigh w=0.5u l=3u
XR104 S104 S103 VSS rhigh w=0.5u l=3u
XR105 S105 S104 VSS rhigh w=0.5u l=3u
XR106 S106 S105 VSS rhigh w=0.5u l=3u
XR107 S107 S106 VSS rhigh w=0.5u l=3u
XR108 S108 S107 VSS rhigh w=0.5u l=3u
XR109 S109 S108 VSS rhigh w=0.5u l=3u
XR110 S110 S109 VSS rhigh w=0.5u l=3u
XR111 S111 S110 VSS rhigh w=0.5u l=3u
XR112 S112 S111 VSS rhigh w=0.5u l=3u
XR113 S113 S112 VSS rhigh w=0.5u l=3u
XR114 S114 S113 VSS rhigh w=0.5u l=3u
XR115 S115 S114 VSS rhigh w=0.5u l=3u
XR116 S116 S115 VSS rhigh w=0.5u l=3u
XR117 S117 S116 VSS rhigh w=0.5u l=3u
XR118 S118 S117 VSS rhigh w=0.5u l=3u
XR119 S119 S118 VSS rhigh w=0.5u l=3u
XR120 S120 S119 VSS rhigh w=0.5u l=3u
XR121 S121 S120 VSS rhigh w=0.5u l=3u
XR122 S122 S121 VSS rhigh w=0.5u l=3u
XR123 S123 S122 VSS rhigh w=0.5u l=3u
XR124 S124 S123 VSS rhigh w=0.5u l=3u
XR125 S125 S124 VSS rhigh w=0.5u l=3u
XR126 S126 S125 VSS rhigh w=0.5u l=3u
XR127 S127 S126 VSS rhigh w=0.5u l=3u
XR128 S128 S127 VSS rhigh w=0.5u l=3u
XR129 S129 S128 VSS rhigh w=0.5u l=3u
XR130 S130 S129 VSS rhigh w=0.5u l=3u
XR131 S131 S130 VSS rhigh w=0.5u l=3u
XR132 S132 S131 VSS rhigh w=0.5u l=3u
XR133 S133 S132 VSS rhigh w=0.5u l=3u
XR134 S134 S133 VSS rhigh w=0.5u l=3u
XR135 S135 S134 VSS rhigh w=0.5u l=3u
XR136 S136 S135 VSS rhigh w=0.5u l=3u

* trim span, taps S136 to S143
XR137 S137 S136 VSS rhigh w=0.5u l=3u
XR138 S138 S137 VSS rhigh w=0.5u l=3u
XR139 S139 S138 VSS rhigh w=0.5u l=3u
XR140 S140 S139 VSS rhigh w=0.5u l=3u
XR141 S141 S140 VSS rhigh w=0.5u l=3u
XR142 S142 S141 VSS rhigh w=0.5u l=3u
XR143 S143 S142 VSS rhigh w=0.5u l=3u

* upper string
XR144 S144 S143 VSS rhigh w=0.5u l=3u
XR145 S145 S144 VSS rhigh w=0.5u l=3u
XR146 S146 S145 VSS rhigh w=0.5u l=3u
XR147 S147 S146 VSS rhigh w=0.5u l=3u
XR148 S148 S147 VSS rhigh w=0.5u l=3u
XR149 S149 S148 VSS rhigh w=0.5u l=3u
XR150 S150 S149 VSS rhigh w=0.5u l=3u
XR151 S151 S150 VSS rhigh w=0.5u l=3u
XR152 S152 S151 VSS rhigh w=0.5u l=3u
XR153 S153 S152 VSS rhigh w=0.5u l=3u
XR154 S154 S153 VSS rhigh w=0.5u l=3u
XR155 S155 S154 VSS rhigh w=0.5u l=3u
XR156 S156 S155 VSS rhigh w=0.5u l=3u
XR157 S157 S156 VSS rhigh w=0.5u l=3u
XR158 S158 S157 VSS rhigh w=0.5u l=3u
XR159 S159 S158 VSS rhigh w=0.5u l=3u
XR160 S160 S159 VSS rhigh w=0.5u l=3u
XR161 S161 S160 VSS rhigh w=0.5u l=3u
XR162 S162 S161 VSS rhigh w=0.5u l=3u
XR163 S163 S162 VSS rhigh w=0.5u l=3u
XR164 S164 S163 VSS rhigh w=0.5u l=3u
XR165 S165 S164 VSS rhigh w=0.5u l=3u
XR166 S166 S165 VSS rhigh w=0.5u l=3u
XR167 S167 S166 VSS rhigh w=0.5u l=3u
XR168 S168 S167 VSS rhigh w=0.5u l=3u
XR169 S169 S168 VSS rhigh w=0.5u l=3u
XR170 S170 S169 VSS rhigh w=0.5u l=3u
XR171 S171 S170 VSS rhigh w=0.5u l=3u
XR172 S172 S171 VSS rhigh w=0.5u l=3u
XR173 S173 S172 VSS rhigh w=0.5u l=3u
XR174 S174 S173 VSS rhigh w=0.5u l=3u
XR175 S175 S174 VSS rhigh w=0.5u l=3u
XR176 S176 S175 VSS rhigh w=0.5u l=3u
XR177 S177 S176 VSS rhigh w=0.5u l=3u
XR178 S178 S177 VSS rhigh w=0.5u l=3u
XR179 S179 S178 VSS rhigh w=0.5u l=3u
XR180 S180 S179 VSS rhigh w=0.5u l=3u
XR181 S181 S180 VSS rhigh w=0.5u l=3u
XR182 S182 S181 VSS rhigh w=0.5u l=3u
XR183 S183 S182 VSS rhigh w=0.5u l=3u
XR184 S184 S183 VSS rhigh w=0.5u l=3u
XR185 S185 S184 VSS rhigh w=0.5u l=3u
XR186 S186 S185 VSS rhigh w=0.5u l=3u
XR187 S187 S186 VSS rhigh w=0.5u l=3u
XR188 S188 S187 VSS rhigh w=0.5u l=3u
XR189 S189 S188 VSS rhigh w=0.5u l=3u
XR190 S190 S189 VSS rhigh w=0.5u l=3u
XR191 S191 S190 VSS rhigh w=0.5u l=3u
XR192 S192 S191 VSS rhigh w=0.5u l=3u
XR193 S193 S192 VSS rhigh w=0.5u l=3u
XR194 S194 S193 VSS rhigh w=0.5u l=3u
XR195 S195 S194 VSS rhigh w=0.5u l=3u
XR196 S196 S195 VSS rhigh w=0.5u l=3u
XR197 S197 S196 VSS rhigh w=0.5u l=3u
XR198 S198 S197 VSS rhigh w=0.5u l=3u
XR199 S199 S198 VSS rhigh w=0.5u l=3u
XR200 S200 S199 VSS rhigh w=0.5u l=3u
XR201 S201 S200 VSS rhigh w=0.5u l=3u
XR202 S202 S201 VSS rhigh w=0.5u l=3u
XR203 S203 S202 VSS rhigh w=0.5u l=3u
XR204 S204 S203 VSS rhigh w=0.5u l=3u
XR205 S205 S204 VSS rhigh w=0.5u l=3u
XR206 S206 S205 VSS rhigh w=0.5u l=3u
XR207 S207 S206 VSS rhigh w=0.5u l=3u
XR208 S208 S207 VSS rhigh w=0.5u l=3u
XR209 S209 S208 VSS rhigh w=0.5u l=3u
XR210 S210 S209 VSS rhigh w=0.5u l=3u
XR211 S211 S210 VSS rhigh w=0.5u l=3u
XR212 S212 S211 VSS rhigh w=0.5u l=3u
XR213 S213 S212 VSS rhigh w=0.5u l=3u
XR214 S214 S213 VSS rhigh w=0.5u l=3u
XR215 S215 S214 VSS rhigh w=0.5u l=3u
XR216 S216 S215 VSS rhigh w=0.5u l=3u
XR217 S217 S216 VSS rhigh w=0.5u l=3u
XR218 S218 S217 VSS rhigh w=0.5u l=3u
XR219 S219 S218 VSS rhigh w=0.5u l=3u
XR220 S220 S219 VSS rhigh w=0.5u l=3u
XR221 S221 S220 VSS rhigh w=0.5u l=3u
XR222 S222 S221 VSS rhigh w=0.5u l=3u
XR223 S223 S222 VSS rhigh w=0.5u l=3u
XR224 S224 S223 VSS rhigh w=0.5u l=3u
XR225 S225 S224 VSS rhigh w=0.5u l=3u
XR226 S226 S225 VSS rhigh w=0.5u l=3u
XR227 S227 S226 VSS rhigh w=0.5u l=3u
XR228 S228 S227 VSS rhigh w=0.5u l=3u
XR229 S229 S228 VSS rhigh w=0.5u l=3u
XR230 S230 S229 VSS rhigh w=0.5u l=3u
XR231 S231 S230 VSS rhigh w=0.5u l=3u
XR232 S232 S231 VSS rhigh w=0.5u l=3u
XR233 S233 S232 VSS rhigh w=0.5u l=3u
XR234 S234 S233 VSS rhigh w=0.5u l=3u
XR235 S235 S234 VSS rhigh w=0.5u l=3u
XR236 S236 S235 VSS rhigh w=0.5u l=3u
XR237 S237 S236 VSS rhigh w=0.5u l=3u
XR238 S238 S237 VSS rhigh w=0.5u l=3u
XR239 S239 S238 VSS rhigh w=0.5u l=3u
XR240 S240 S239 VSS rhigh w=0.5u l=3u
XR241 S241 S240 VSS rhigh w=0.5u l=3u
XR242 S242 S241 VSS rhigh w=0.5u l=3u
XR243 S243 S242 VSS rhigh w=0.5u l=3u
XR244 S244 S243 VSS rhigh w=0.5u l=3u
XR245 S245 S244 VSS rhigh w=0.5u l=3u
XR246 S246 S245 VSS rhigh w=0.5u l=3u
XR247 S247 S246 VSS rhigh w=0.5u l=3u
XR248 S248 S247 VSS rhigh w=0.5u l=3u
XR249 S249 S248 VSS rhigh w=0.5u l=3u
XR250 S250 S249 VSS rhigh w=0.5u l=3u
XR251 S251 S250 VSS rhigh w=0.5u l=3u
XR252 TOP S251 VSS rhigh w=0.5u l=3u

* hysteresis bypass
XMBYP S12 BAD VSS VSS sg13_lv_nmos w=2u l=0.13u ; well under one unit when on

* trim inverters
XMIN0 T0B TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP0 T0B TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN1 T1B TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP1 T1B TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN2 T2B TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP2 T2B TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u

* code 0 select and gate
XMD0A SELB0 T2B D0A VSS sg13_lv_nmos w=1u l=0.13u ; three in series
XMD0B D0A T1B D0B VSS sg13_lv_nmos w=1u l=0.13u
XMD0C D0B T0B VSS VSS sg13_lv_nmos w=1u l=0.13u
XMD0P0 SELB0 T2B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD0P1 SELB0 T1B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD0P2 SELB0 T0B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMS0N SEL0 SELB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMS0P SEL0 SELB0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMG0N TAP SEL0 S136 VSS sg13_lv_nmos w=1u l=0.13u ; weak near 0.6 V with body effect
XMG0P TAP SELB0 S136 VDD sg13_lv_pmos w=2u l=0.13u ; carries most of the tap, keeps Ron well under 100 kohm

* code 1 select and gate
XMD1A SELB1 T2B D1A VSS sg13_lv_nmos w=1u l=0.13u
XMD1B D1A T1B D1B VSS sg13_lv_nmos w=1u l=0.13u
XMD1C D1B TRIM0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMD1P0 SELB1 T2B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD1P1 SELB1 T1B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD1P2 SELB1 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMS1N SEL1 SELB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMS1P SEL1 SELB1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMG1N TAP SEL1 S137 VSS sg13_lv_nmos w=1u l=0.13u
XMG1P TAP SELB1 S137 VDD sg13_lv_pmos w=2u l=0.13u

* code 2 select and gate
XMD2A SELB2 T2B D2A VSS sg13_lv_nmos w=1u l=0.13u
XMD2B D2A TRIM1 D2B VSS sg13_lv_nmos w=1u l=0.13u
XMD2C D2B T0B VSS VSS sg13_lv_nmos w=1u l=0.13u
XMD2P0 SELB2 T2B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD2P1 SELB2 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD2P2 SELB2 T0B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMS2N SEL2 SELB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMS2P SEL2 SELB2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMG2N TAP SEL2 S138 VSS sg13_lv_nmos w=1u l=0.13u
XMG2P TAP SELB2 S138 VDD sg13_lv_pmos w=2u l=0.13u

* code 3 select and gate
XMD3A SELB3 T2B D3A VSS sg13_lv_nmos w=1u l=0.13u
XMD3B D3A TRIM1 D3B VSS sg13_lv_nmos w=1u l=0.13u
XMD3C D3B TRIM0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMD3P0 SELB3 T2B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD3P1 SELB3 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD3P2 SELB3 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMS3N SEL3 SELB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMS3P SEL3 SELB3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMG3N TAP SEL3 S139 VSS sg13_lv_nmos w=1u l=0.13u
XMG3P TAP SELB3 S139 VDD sg13_lv_pmos w=2u l=0.13u

* code 4 select and gate
XMD4A SELB4 TRIM2 D4A VSS sg13_lv_nmos w=1u l=0.13u
XMD4B D4A T1B D4B VSS sg13_lv_nmos w=1u l=0.13u
XMD4C D4B T0B VSS VSS sg13_lv_nmos w=1u l=0.13u
XMD4P0 SELB4 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD4P1 SELB4 T1B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD4P2 SELB4 T0B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMS4N SEL4 SELB4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMS4P SEL4 SELB4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMG4N TAP SEL4 S140 VSS sg13_lv_nmos w=1u l=0.13u
XMG4P TAP SELB4 S140 VDD sg13_lv_pmos w=2u l=0.13u

* code 5 select and gate
XMD5A SELB5 TRIM2 D5A VSS sg13_lv_nmos w=1u l=0.13u
XMD5B D5A T1B D5B VSS sg13_lv_nmos w=1u l=0.13u
XMD5C D5B TRIM0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMD5P0 SELB5 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD5P1 SELB5 T1B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD5P2 SELB5 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMS5N SEL5 SELB5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMS5P SEL5 SELB5 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMG5N TAP SEL5 S141 VSS sg13_lv_nmos w=1u l=0.13u
XMG5P TAP SELB5 S141 VDD sg13_lv_pmos w=2u l=0.13u

* code 6 select and gate
XMD6A SELB6 TRIM2 D6A VSS sg13_lv_nmos w=1u l=0.13u
XMD6B D6A TRIM1 D6B VSS sg13_lv_nmos w=1u l=0.13u
XMD6C D6B T0B VSS VSS sg13_lv_nmos w=1u l=0.13u
XMD6P0 SELB6 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD6P1 SELB6 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD6P2 SELB6 T0B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMS6N SEL6 SELB6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMS6P SEL6 SELB6 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMG6N TAP SEL6 S142 VSS sg13_lv_nmos w=1u l=0.13u
XMG6P TAP SELB6 S142 VDD sg13_lv_pmos w=2u l=0.13u

* code 7 select and gate
XMD7A SELB7 TRIM2 D7A VSS sg13_lv_nmos w=1u l=0.13u
XMD7B D7A TRIM1 D7B VSS sg13_lv_nmos w=1u l=0.13u
XMD7C D7B TRIM0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMD7P0 SELB7 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD7P1 SELB7 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD7P2 SELB7 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMS7N SEL7 SELB7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMS7P SEL7 SELB7 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMG7N TAP SEL7 S143 VSS sg13_lv_nmos w=1u l=0.13u
XMG7P TAP SELB7 S143 VDD sg13_lv_pmos w=2u l=0.13u

* estimated wire loads
Cw_TOP TOP VSS 5f
Cw_TEST_ENB TEST_ENB VSS 2f
Cw_TAP TAP VSS 5f
Cw_S12 S12 VSS 3f
Cw_T0B T0B VSS 2f
Cw_T1B T1B VSS 2f
Cw_T2B T2B VSS 2f
Cw_SEL0 SEL0 VSS 2f
Cw_SEL1 SEL1 VSS 2f
Cw_SEL2 SEL2 VSS 2f
Cw_SEL3 SEL3 VSS 2f
Cw_SEL4 SEL4 VSS 2f
Cw_SEL5 SEL5 VSS 2f
Cw_SEL6 SEL6 VSS 2f
Cw_SEL7 SEL7 VSS 2f
Cw_SELB0 SELB0 VSS 2f
Cw_SELB1 SELB1 VSS 2f
Cw_SELB2 SELB2 VSS 2f
Cw_SELB3 SELB3 VSS 2f
Cw_SELB4 SELB4 VSS 2f
Cw_SELB5 SELB5 VSS 2f
Cw_SELB6 SELB6 VSS 2f
Cw_SELB7 SELB7 VSS 2f
Cw_S136 S136 VSS 2f
Cw_S137 S137 VSS 2f
Cw_S138 S138 VSS 2f
Cw_S139 S139 VSS 2f
Cw_S140 S140 VSS 2f
Cw_S141 S141 VSS 2f
Cw_S142 S142 VSS 2f
Cw_S143 S143 VSS 2f

.ends fujrel_divider
