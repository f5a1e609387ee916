# Design failures

Each entry is a failure met while the blocks were designed, with its cause and its fix.

## Schmitt trigger read a mid-rail OUT2 as GOOD at power-up
Cause: the input devices were long (0.5 to 2 um), and long sg13_lv NMOS conduct 30 to 120 times more than PMOS at 0.15 V of gate drive below threshold. With OUT2 at half the rail the trigger settled GOOD near a 0.23 V rail, and its hysteresis kept it there.
Fix: the input devices are 0.13 um long, where NMOS and PMOS leak alike, with the PMOS ten times wider, and the GOOD and BAD inverters are skewed towards BAD.

## BAD lagged the rail on a 10 us ramp at slow_cold
Cause: in deep subthreshold the inverters could not charge BAD in time, so BAD sat near 0.06 V at a 0.4 V rail, and a mid-rail OUT2 went GOOD between 0.6 and 0.7 V.
Fix: small cap_cmim capacitors from VDD to BAD (about 14 fF) and to the trigger's inner node (about 6 fF) hold both high on a fast ramp.

## Schmitt thresholds read low on OUT2
Cause: when the trigger switches, its input gate capacitance kicks OUT2 by about 110 mV through the bench's 100 kohm source, so a threshold read on OUT2 came out 50 mV low.
Fix: schmitt_levels reads the threshold on the source side of the resistor.

## gm check of the gm/ID tables failed at 85 C
Cause: the check compared gm with a finite-difference slope whose end points are one-sided.
Fix: the end points are left out of the check.
