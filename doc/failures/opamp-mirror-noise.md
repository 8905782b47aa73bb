# Op-amp: mirror noise after degenerating the input pair

## What failed

With the rhigh source resistors in place and the 10/10 um NMOS mirror kept, .noise on 1 MOhm from 0.1 Hz to 1 kHz gave 11.6 pA at tt and 15.8 pA at fast, against 7.7 and 12.2 pA before. The largest terms were the flicker noise of the two mirror devices. Their noise current is referred to the input through the pair's Gm, which the degeneration halves.

## Fix

The mirror became 16/16 um, the same W/L with 2.56 times the area. The noise bench gives 8.7 pA at tt, 6.7 pA at slow and 12.4 pA at fast. The larger gate area at D1 lowers the mirror pole, and a nulling resistor of 39 kOhm instead of 35 kOhm keeps the fast-corner margin at 60 degrees.
