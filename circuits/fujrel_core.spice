* Fujrel comparator core
.include fujrel_pair.spice
.include fujrel_stack.spice
.include fujrel_bias.spice

.subckt fujrel_core VDD VSS TAP VREF OUT2 NBIAS PBIAS BIAS_OK
XPAIR VDD VSS TAP VREF NBIAS OUT1 fujrel_pair
XSTACK VDD VSS OUT1 NBIAS PBIAS OUT2 GATE3 GATE3 fujrel_stack
XBIAS VDD VSS NBIAS PBIAS BIAS_OK fujrel_bias
.ends fujrel_core
