# Measuring and trimming the trip point on a tester

Fujrel's falling trip point is set by the tap of a 171-unit rhigh divider, and a 3-bit trim code selects the tap. In test mode the divider is fed from the FORCE pin in place of VDD, the comparator's decision appears on TOUT, and BAD no longer resets the release delay, so NRST stays high. You can then sweep FORCE through the trip point while the chip's own supply stays at 1.2 V. The test-mode logic enters test mode on a 16-bit key shifted in on TCK and TDI, takes a trim code after the key, and leaves test mode on the key's complement. You measure the trip point at the mid code 4, compute the code that brings it nearest to 1.080 V, and blow that code into the trim fuses.

Every figure below comes from the tester bench, which runs this procedure on the whole monitor as transistors with the test-mode logic co-simulated in Icarus (`signoff sim signoff/fujrel.toml tester --corner CORNER` on the benches of commit 668d810, whose figures the sign-off run of commit 6342a26 repeated), or from the testdown bench or the divider's netlist where named. In both benches, the comparator core (pair, stack and bias) is simulated from its extracted layout and the other blocks from their schematics.

## Pins

| Pin | Direction | Use on the tester |
|---|---|---|
| VDD | supply | 1.2 V for the whole procedure |
| FORCE | analog in | swept in test mode, sensed at the pin |
| TCK | digital in | clock of the key and code bits, taken on the rising edge |
| TDI | digital in | key and code bits, LSB first |
| TOUT | digital out | 1 while FORCE reads good (above the trip point), 0 below it, low outside test mode |
| NRST | digital out | low until release after power-up, then high through test mode and the exit |

FORCE must be sensed at the pin. The divider draws about 0.5 uA from FORCE in test mode (171 units of 14.0 kohm at tt, from the divider's netlist), which drops 5 mV across a 10 kohm source such as the bench's.

## Key and code

TDI changes on the falling edge of TCK and is taken on the rising edge. The benches shift at 10 MHz with 2 ns edges through 1 kohm, and the logic is static, so any slower rate works as well. Drive both pins between 0 V and VDD.

| Sequence | Word | TDI bits in the order shifted |
|---|---|---|
| Key | 16'hA5C3 | 1 1 0 0 0 0 1 1 1 0 1 0 0 1 0 1 |
| Code c, after the key | c | c[0] c[1] c[2] |
| Exit | 16'h5A3C | 0 0 1 1 1 1 0 0 0 1 0 1 1 0 1 0 |

Test mode begins on the rising TCK edge of the key's last bit, with code 4. The three code bits are applied together on the third one's edge, so the divider never sees an intermediate code. Shifting the key again in test mode restarts the code load and keeps the present code until the three new bits have arrived. The exit word ends test mode, and the trim returns to the fuses. NRST low also ends test mode, because it resets the logic.

## Sequence

The times are those of the tester bench, which loads code 5 after code 4 to exercise the code load in place of a chosen code.

| Step | Action | Bench time | Length |
|---|---|---|---|
| 1 | Ramp VDD and FORCE together from 0 to 1.2 V | 0 us | 10 us |
| 2 | Wait for NRST high | released at 39.8 to 67.9 us | up to 90 us |
| 3 | Shift the key and code 4 (bits 0 0 1), 19 TCK cycles | 100 us | 1.9 us at 10 MHz |
| 4 | Step FORCE to 1.15 V, then sweep it down to 1.03 V at 0.25 mV/us | 110 us | 490 us |
| 5 | Record FORCE at the pin when TOUT falls, which gives the code-4 trip point V4 | during step 4 | |
| 6 | Bring FORCE back to 1.2 V and wait for TOUT = 1 | 600 us | 10 us |
| 7 | Choose the code from V4 (next section) | | |
| 8 | Optional: shift the key and the chosen code, sweep as in step 4, repeat step 6 | 620 us | 270 us |
| 9 | Exit: shift the exit word, 16 TCK cycles | 900 us | 1.6 us at 10 MHz |
| 10 | Blow TRIM_FUSE = code xor 100 | | |

NRST is released 20 to 80 us after the rail passes its rising trip point. In the tester bench the logic saw NRST rise at 50.5 us (tt), 67.9 us (slow_cold) and 39.8 us (fast_hot). The sweep of step 4 spans the untrimmed window of 1.04 to 1.12 V at code 4, at the same rate as the rail sweep that the force-pin reading is held against. Keep that rate, because the comparator's delay makes a faster sweep read lower.

## Choosing the code

Every divider unit is equal, so the trip point at code c follows from V4 by a ratio of unit counts. Code c taps 91 + c of the 171 units, and the falling trip point is

V(c) = V4 x 95 / (91 + c)

whatever the reference, the comparator's offset, the process or the units' own value, and only the units' mismatch moves it. Choose the code whose V(c) lies nearest to 1.080 V, taking the lower code on a tie. The ranges of V4 for each code follow from the same ratio.

| Code | V(c) / V4 | V(c) at V4 = 1.080 V | Choose it for V4 from | to below | TRIM_FUSE |
|---|---|---|---|---|---|
| 0 | 1.04396 | 1.1275 V | | 1.0402 V | 100 |
| 1 | 1.03261 | 1.1152 V | 1.0402 V | 1.0515 V | 101 |
| 2 | 1.02151 | 1.1032 V | 1.0515 V | 1.0629 V | 110 |
| 3 | 1.01064 | 1.0915 V | 1.0629 V | 1.0743 V | 111 |
| 4 | 1 | 1.0800 V | 1.0743 V | 1.0857 V | 000 |
| 5 | 0.98958 | 1.0688 V | 1.0857 V | 1.0970 V | 001 |
| 6 | 0.97938 | 1.0577 V | 1.0970 V | 1.1084 V | 010 |
| 7 | 0.96939 | 1.0469 V | 1.1084 V | | 011 |

In the tester bench the step from code 4 to code 5 measured 11.26 mV at tt, 11.25 mV at slow_cold and 11.26 mV at fast_hot, against 11.24, 11.24 and 11.25 mV from the ratio and each run's V4. Over its ten mismatch samples at tt the step ranged from 10.35 to 11.84 mV, which shows how far the units' mismatch moves the ratio. Apart from that mismatch, the chosen code leaves at most half a step (5.5 to 5.9 mV, from the ratio) between V(c) and 1.080 V.

Use the FORCE reading as it is. It lies within 3 mV of the trip point that a sweep of the rail itself gives, as the following results show.

## Results of the tester bench

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| V4 from the FORCE sweep | 1.0795 V | 1.0787 V | 1.0803 V |
| FORCE trip minus rail trip at code 4 | 1.061 mV | 1.033 mV | 1.026 mV |
| Trip at code 5 from the FORCE sweep | 1.0682 V | 1.0674 V | 1.0691 V |
| NRST edges from the exit word to the rail sweep | 0 | 0 | 0 |
| Highest NRST from a 0.4 V rail up to release | 0.0033 % of rail | 0.0060 % of rail | 0.0072 % of rail |

Over the ten mismatch samples of the tester bench at tt, the FORCE trip minus the rail trip ranged from 0.999 to 1.139 mV and no sample showed an NRST edge after the exit.

## Special cases

Change the code only with FORCE at 1.2 V and TOUT at 1. Every sweep then starts from a good reading above the new code's trip point, and no decision is made by the code change itself.

Leave test mode only with TOUT at 1. At the exit the divider returns to VDD, and a comparator still reading BAD then resets the release delay, so NRST falls and the chip is reset.

The rising trip point lies 30 to 60 mV above the falling one, so the chosen code rises near 1.12 V and TOUT returns at 1.2 V. A code much lower than the chosen one, such as code 0 on a part whose V4 is high, can rise above 1.2 V, and TOUT then stays 0 after step 6. Load code 4 again (key and bits 0 0 1), wait for TOUT = 1, and only then exit.

The logic's test flag can come up either way on a ramp, because its registers hold no defined state while the supply is below 0.4 V. NRST is low when the logic comes up, so the flag is cleared before release. With the flag starting at 1 (testdown bench), TEST_EN fell at a rail of 0.404 V (tt), 0.439 V (slow_cold) and 0.401 V (fast_hot), and NRST stayed at most 0.0075 % of the rail up to release. A supply collapse in test mode ends the same way. The testdown bench keeps the flag set through the collapse, which is the worse case, and on the next ramp TEST_EN fell at 0.403 V (tt), 0.441 V (slow_cold) and 0.401 V (fast_hot), with NRST at most 0.0075 % of the rail.
