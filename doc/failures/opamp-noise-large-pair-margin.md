# Op-amp: 1600 um2 pair with a lighter mirror degeneration loses the fast margin

## What failed

With 30 kOhm in the mirror sources the DC loop gain at the fast corner fell under 80 dB, so we took about 20 kOhm (rhigh 4/58 um), which leaves XM4 0.40 V of drain-source voltage there. The pair became 200/8 um (1600 um2 with the same W/L) to make up the noise. On the schematic core the noise bench gave 8.84 pA at ff, 3.6 V, 85 C and 6.01 pA at tt, and the DC loop gain at fast was 82.5 dB or more.

The loop bench at fast then gave 48.9 degrees on 10 kOhm at zero current and 52.4 degrees at full scale, against 60.4 and 64.0 degrees for the present op-amp on the same schematic. We take the cause to be the larger pair's capacitance at D1 on top of the degenerated mirror's lower pole, which brings the mirror doublet closer to the 870 kHz crossover of the 10 kOhm loop. The phase-margin row is missed, and the drift and offset benches were not run.
