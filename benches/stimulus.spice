* Bench reference, controls, force pin and rail

* reference follows the rail up to vref, through 10k
* A smooth minimum of the source rail, because the kink of min() and a reference that follows the
* decoupled rail both stalled the time step.
Bref vref_source 0 V = v(rail) - 0.01 * ln(1 + exp((v(rail) - vref) / 0.01))
Rref vref_source vref 10k

* control levels follow the rail, through 1k
* The trim levels are sources of their own, so that a search can alter them during a run.
Btest test_source 0 V = v(test_level) * v(rail)
Rtest test_source test_en 1k
Vtrim4_level trim4_level 0 {trim4}
Btrim4 trim4_source 0 V = v(trim4_level) * v(rail)
Rtrim4 trim4_source trim4 1k
Vtrim3_level trim3_level 0 {trim3}
Btrim3 trim3_source 0 V = v(trim3_level) * v(rail)
Rtrim3 trim3_source trim3 1k
Vtrim2_level trim2_level 0 {trim2}
Btrim2 trim2_source 0 V = v(trim2_level) * v(rail)
Rtrim2 trim2_source trim2 1k
Vtrim1_level trim1_level 0 {trim1}
Btrim1 trim1_source 0 V = v(trim1_level) * v(rail)
Rtrim1 trim1_source trim1 1k
Vtrim0_level trim0_level 0 {trim0}
Btrim0 trim0_source 0 V = v(trim0_level) * v(rail)
Rtrim0 trim0_source trim0 1k

* tester force pin, 10k source
Rforce force_source force 10k

* rail source impedance and decoupling
Rrail rail vdd 1
Crail vdd 0 1n

* pin capacitance of the driven inputs
Cpin_vref vref 0 1p
Cpin_test test_en 0 1p
Cpin_trim4 trim4 0 1p
Cpin_trim3 trim3 0 1p
Cpin_trim2 trim2 0 1p
Cpin_trim1 trim1 0 1p
Cpin_trim0 trim0 0 1p
Cpin_force force 0 1p
