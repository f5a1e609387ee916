* Bench reference, controls, force pin and rail

* reference follows the rail up to vref, through 10k
* A smooth minimum of the source rail, because the kink of min() and a reference that follows the
* decoupled rail both stalled the time step.
Bref vref_source 0 V = v(rail) - 0.01 * ln(1 + exp((v(rail) - vref) / 0.01))
Rref vref_source vref 10k

* control levels follow the rail, through 1k
Btest test_source 0 V = v(test_level) * v(rail)
Rtest test_source test_en 1k
Btrim4 trim4_source 0 V = trim4 * v(rail)
Rtrim4 trim4_source trim4 1k
Btrim3 trim3_source 0 V = trim3 * v(rail)
Rtrim3 trim3_source trim3 1k
Btrim2 trim2_source 0 V = trim2 * v(rail)
Rtrim2 trim2_source trim2 1k
Btrim1 trim1_source 0 V = trim1 * v(rail)
Rtrim1 trim1_source trim1 1k
Btrim0 trim0_source 0 V = trim0 * v(rail)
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
