* Monitor with reference, controls and loads
.include stimulus.spice

XDUT vdd 0 vref force test_en trim4 trim3 trim2 trim1 trim0 nrst tout fujrel_top
Cnrst nrst 0 1p
Ctout tout 0 1p
