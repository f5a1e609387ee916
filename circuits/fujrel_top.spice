* Fujrel monitor top
.include fujrel_divider.spice
.include fujrel_core.spice
.include fujrel_schmitt.spice
.include fujrel_delay.spice

.subckt fujrel_top VDD VSS VREF FORCE TEST_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NRST TOUT
XDIV VDD VSS FORCE TEST_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BAD TAP fujrel_divider
XCORE VDD VSS TAP VREF OUT2 NBIAS PBIAS BIAS_OK fujrel_core
XSCHMITT VDD VSS OUT2 TEST_EN BAD TOUT fujrel_schmitt
XDELAY VDD VSS BAD TEST_EN BIAS_OK PBIAS NRST fujrel_delay
.ends fujrel_top
