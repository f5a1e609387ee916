# Measuring and trimming the trip point on a tester

Fujrel's falling trip point is set by the tap of a rhigh divider of 171 units at blank fuses. A 5-bit trim code selects it: three coarse bits choose the tap, and two fine bits shorten the string at its top by half a unit and by one unit. In test mode the divider is fed from the FORCE pin in place of VDD, the comparator's decision appears on TOUT, and BAD no longer resets the release delay, so NRST stays high. You can then sweep FORCE through the trip point while the chip's own supply stays at 1.2 V. The test-mode logic enters test mode on a 16-bit key shifted in on TCK and TDI, takes a trim code after the key, and leaves test mode on the key's complement.

You measure the trip point at coarse code 4 with fine 00, predict the coarse code just above 1.080 V by the divider's unit counts and measure it, then predict the fine setting nearest 1.080 V from that measurement and measure it too. Of the codes measured, the one nearest 1.080 V is blown into the trim fuses.

Every figure below comes from the tester bench (fujrel/tester.py), which runs this procedure on the whole monitor with all six cells extracted and the test-mode logic co-simulated in Icarus, in the sign-off run of commit 1d83dcd in a clean clone (.ci/run, every row met), or from the bench or netlist named.

## Pins

| Pin | Direction | Use on the tester |
|---|---|---|
| VDD | supply | 1.2 V for the whole procedure |
| FORCE | analog in | swept in test mode, sensed at the pin |
| TCK | digital in | clock of the key and code bits, taken on the rising edge |
| TDI | digital in | key and code bits, LSB first |
| TOUT | digital out | 1 while FORCE reads good (above the trip point), 0 below it, low outside test mode |
| NRST | digital out | low until release after power-up, then high through test mode and the exit |

FORCE must be sensed at the pin. The divider draws about 0.43 uA from FORCE in test mode at tt (supply bench), which drops 4 mV across a 10 kohm source such as the bench's.

## Key and code

TDI changes on the falling edge of TCK and is taken on the rising edge. The benches shift at 10 MHz with 2 ns edges through 1 kohm, and the logic is static, so any slower rate works as well. Drive both pins between 0 V and VDD.

| Sequence | Word | TDI bits in the order shifted |
|---|---|---|
| Key | 16'hA5C3 | 1 1 0 0 0 0 1 1 1 0 1 0 0 1 0 1 |
| Code, after the key | coarse c, fine f | c[0] c[1] c[2] f[0] f[1] |
| Exit | 16'h5A3C | 0 0 1 1 1 1 0 0 0 1 0 1 1 0 1 0 |

The fine bits are TRIM3 (half a unit, f[0]) and TRIM4 (one unit, f[1]). Test mode begins on the rising TCK edge of the key's last bit, with coarse code 4 and fine 00. The five code bits are applied together on the fifth one's edge, so the divider never sees an intermediate code. Shifting the key again in test mode restarts the code load and keeps the present code until five new bits have arrived. The exit word ends test mode, and the trim returns to the fuses. NRST low also ends test mode, because it resets the logic.

## Sequence

| Step | Action | Bench time | Length |
|---|---|---|---|
| 1 | Ramp VDD and FORCE together from 0 to 1.2 V | 0 us | 10 us |
| 2 | Wait for NRST high | released at 38.3 to 66.1 us | up to 90 us |
| 3 | Shift the key, coarse 4 and fine 00 (bits 0 0 1 0 0), 21 TCK cycles | 100 us | 2.1 us at 10 MHz |
| 4 | Step FORCE to 1.15 V, then sweep it down to 1.03 V at 0.25 mV/us | 120 us | 480 us |
| 5 | Record FORCE at the pin when TOUT falls, less the FORCE offset: V4 | during step 4 | |
| 6 | Bring FORCE back to 1.2 V and wait for TOUT = 1 | 600 us | 10 us |
| 7 | Choose the coarse code c from V4 (next section) | | |
| 8 | Shift the key, c and fine 00, then sweep FORCE from 10 mV above V4 x r(c) to 10 mV below it, plus the offset, at 0.25 mV/us: Vc | 620 us | 21 TCK cycles, then 80 us |
| 9 | Bring FORCE back to 1.2 V, and choose the fine setting f from Vc | 730 us | 10 us |
| 10 | Shift the key, c and f, then sweep FORCE 8 mV either side of Vc x s(f), plus the offset: Vcf | 740 us | 21 TCK cycles, then 64 us |
| 11 | Bring FORCE back to 1.2 V and wait for TOUT = 1 | 834 us | 10 us |
| 12 | Exit: shift the exit word, 16 TCK cycles | 850 us | 1.6 us at 10 MHz |
| 13 | Blow TRIM_FUSE[2:0] = code xor 100 and TRIM_FUSE[4:3] = fine, for the measured code nearest 1.080 V | | |

NRST is released 20 to 80 us after the rail passes its rising trip point. The sweep of step 4 spans the untrimmed window of 1.04 to 1.12 V at coarse code 4, at the same rate as the rail sweep that the force-pin reading is held against. Keep that rate in every sweep, because the comparator's delay makes a faster sweep read lower.

After the exit the bench sets its fuse sources to the chosen code, brings the rail to the corner's supply at 960 us, and sweeps the rail itself 10 mV either side of the chosen reading from 1010 us, which checks the fused part as an application would see it.

## Choosing the code

Every divider unit is equal, so every code's trip point follows from V4 by a ratio of unit counts. Coarse code c taps 91 + c units, and fine setting f leaves 171, 170.5, 170 or 169.5 units in the string, so

V(c, f) = V4 x r(c) x s(f), with r(c) = 95 / (91 + c) and s(f) = (171 - shorted units) / 171

whatever the reference, the comparator's offset, the process or the units' own value, and only the units' mismatch moves it.

Choose the highest coarse code whose V4 x r(c) is at or above 1.080 V, that is the coarse code just above 1.080 V:

| Coarse code c | r(c) | Choose it for V4 from | to below | TRIM_FUSE[2:0] |
|---|---|---|---|---|
| 0 | 1.04396 | | 1.0459 V | 100 |
| 1 | 1.03261 | 1.0459 V | 1.0573 V | 101 |
| 2 | 1.02151 | 1.0573 V | 1.0686 V | 110 |
| 3 | 1.01064 | 1.0686 V | 1.0800 V | 111 |
| 4 | 1 | 1.0800 V | 1.0914 V | 000 |
| 5 | 0.98958 | 1.0914 V | 1.1027 V | 001 |
| 6 | 0.97938 | 1.1027 V | 1.1141 V | 010 |
| 7 | 0.96939 | 1.1141 V | | 011 |

Then choose the fine setting whose Vc x s(f) lies nearest 1.080 V:

| Fine setting f (TRIM4, TRIM3) | Units in the string | s(f) | TRIM_FUSE[4:3] |
|---|---|---|---|
| 00 | 171 | 1 | 00 |
| 01 | 170.5 | 0.99708 | 01 |
| 10 | 170 | 0.99415 | 10 |
| 11 | 169.5 | 0.99123 | 11 |

Each fine step lowers the trip point by about 3.2 mV, so from the coarse code just above 1.080 V the nearest fine setting leaves at most 1.6 mV by the ratios. Finally keep the code nearest 1.080 V among the three measured, V4, Vc and Vcf, so a reading that the mismatch of the shorted units moved is caught by the measurement and not taken from the ratio.

The FORCE reading lies about 1.1 to 1.4 mV above the trip point of a rail sweep at the same code and supply (tester_match in the sign-off run of commit 1d83dcd: 1.187 mV at tt, 1.354 mV at fast_hot and 1.084 to 1.303 mV over ten samples at tt). The procedure subtracts 1.06 mV, the figure at tt in the sign-off run of commit 31e16cb, from every FORCE reading before it predicts or compares. Use your own tester's offset if you measure it on parts, since it includes the path from the force source to the pin.

## Results of the tester bench

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| NRST released by the logic at | 48.555 us | 66.078 us | 38.317 us |
| V4, FORCE reading at coarse 4 with fine 00, less the offset | 1.07894 V | 1.07809 V | 1.08006 V |
| Coarse code chosen, and its reading Vc | 3, 1.09045 V | 3, 1.08959 V | 4, 1.08004 V |
| Fine setting chosen, and its reading Vcf | 11, 1.08089 V | 11, 1.08006 V | 00, 1.07952 V |
| Code fused (coarse, fine) | 3, 11 | 3, 11 | 4, 00 |
| Rail-sweep trip at the fused code, at the corner's supply | 1.08076 V | 1.07990 V | 1.07974 V |
| Same, less 1.080 V (tester_final_error) | 0.758 mV | -0.103 mV | -0.258 mV |
| FORCE reading less the rail sweep at the fused code (tester_match) | 1.187 mV | 1.224 mV | 1.354 mV |
| NRST edges from the exit word to the rail sweep | 0 | 0 | 0 |
| Procedure steps gone wrong (tester_steps) | 0 | 0 | 0 |
| Highest NRST from a 0.4 V rail up to release | 0.0133 % of rail | 0.0121 % of rail | 0.0134 % of rail |

The fused code is coarse 3 with fine 11 at tt and slow_cold, and coarse 4 with fine 00 at fast_hot, whose reading at coarse 4 lies 0.06 mV above 1.080 V. The FORCE reading less the rail sweep is 1.35 mV at fast_hot in this run, against 1.19 mV at tt and 1.22 mV at slow_cold, and the procedure subtracts 1.06 mV at every corner.

Over the ten mismatch samples at tt, the fused code's rail-sweep trip point less 1.080 V ranged from -0.937 to +1.050 mV, the FORCE reading less the rail sweep from 1.084 to 1.303 mV, and no sample showed an NRST edge after the exit.

## Special cases

Change the code only with FORCE at 1.2 V and TOUT at 1. Every sweep then starts from a good reading above the new code's trip point, and no decision is made by the code change itself.

Leave test mode only with TOUT at 1. At the exit the divider returns to VDD, and a comparator still reading BAD then resets the release delay, so NRST falls and the chip is reset.

The rising trip point lies 30 to 60 mV above the falling one, so the chosen code rises near 1.12 V and TOUT returns at 1.2 V. A code much lower than the chosen one, such as coarse code 0 on a part whose V4 is high, can rise above 1.2 V, and TOUT then stays 0 after the sweep. Load coarse code 4 with fine 00 again (key and bits 0 0 1 0 0), wait for TOUT = 1, and only then exit.

The logic's test flag can come up either way on a ramp, because its registers hold no defined state while the supply is below 0.4 V. NRST is low when the logic comes up, so the flag is cleared before release. The testdown bench starts with the flag at 1 and also keeps it set through a supply collapse in test mode, which is the worse case. With the flag starting at 1, TEST_EN fell at a rail of 0.406 V (tt), 0.447 V (slow_cold) and 0.401 V (fast_hot), and NRST stayed at most 0.0135 % of the rail up to release. After the collapse, on the next ramp, TEST_EN fell at 0.405 V (tt), 0.451 V (slow_cold) and 0.402 V (fast_hot), with NRST at most 0.0136 % of the rail.
