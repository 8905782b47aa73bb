# Op-amp: 576 um2 mirror with a 1600 um2 pair loses the fast margin

## What failed

Without degeneration the mirror keeps its headroom, so we cut its 1/f noise by area instead. The mirror became 24/24 um (576 um2, W/L still 1) and the pair 200/8 um (1600 um2). On the schematic core the noise bench gave 8.79 pA at ff, 3.6 V, 85 C and 6.35 pA at tt, and the DC loop gain at fast stayed at 88.5 dB or more.

The loop bench at fast gave 42.2 degrees on 10 kOhm at zero current and 45.4 degrees at full scale, against 60.4 and 64.0 degrees for the present op-amp. The mirror's gate capacitance at D1 grows with its area, 2.25 times here, and the mirror pole falls with it. The phase-margin row is missed, and the drift and offset benches were not run.

Each of these trials bought noise with capacitance or headroom at D1. A further step would have to move the pole back, for example with a larger Miller capacitor and a lower GBW, and the trim, calibration and loop benches would all need to be run again.
