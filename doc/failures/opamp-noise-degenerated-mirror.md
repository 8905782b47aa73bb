# Op-amp: degenerated mirror and 900 um2 pair for the fast-corner noise

## What failed

The input noise on 1 MOhm at ff, 3.6 V, 85 C is 12.4 pA against the stretch row's 10 pA. On the schematic core, .noise with per-device totals splits it into 5.6 pA from each mirror device (XM3, XM4), 5.4 pA from each pair device (XM1, XM2) and 5.5 pA from the ten 1 MOhm units together, which are 655 kOhm at this corner and make thermal noise only. Everything else adds about 1.6 pA. The op-amp must lose close to half of its noise power, which neither the pair nor the mirror carries alone.

We put about 30 kOhm of rhigh (4/88 um) in each mirror source and made the pair 150/6 um (900 um2 with the same W/L). On the schematic core the noise bench gave 9.03 pA at fast, 6.04 pA at tt and 4.47 pA at slow. The trim drift held (0.092 mV at fast, 0.091 mV before), as did the offset at tt (-0.44 mV nominal) and the trim reach (14.07 mV at fast, 18.23 mV at slow).

The loop bench at fast gave 53.6 degrees on 10 kOhm at zero current, down from 60.4 degrees, and the DC loop gain there fell from 86.2 to 78.4 dB, under the 80 dB planned for the op-amp. The mirror's 0.1 V drop leaves XM4 only 0.37 V of drain-source voltage at fast, and the degeneration lowers the mirror pole by about 1 + gm Rm.

The same circuit also lost its operating point in 4 of the 30 mismatch samples of the offset bench at 3.0 V, and in the trim bench at ff, 3.0 V, -20 C (timestep too small after gmin and source stepping). The present op-amp converges in all of these runs. The 26 samples that converged gave an offset sigma of 0.41 mV, against 0.61 mV for the present op-amp on the schematic. A row whose run fails cannot be signed off, so the op-amp was left as it is.
