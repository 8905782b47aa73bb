# Op-amp: phase margin thin at the fast corner

## What failed

With a 2.8 kOhm nulling resistor (rhigh 1/2 um) the closed loop on 10 kOhm, 44 pF, 100 pF at the input and 2 pF at OUT had 54.0 degrees at ff, 3.6 V, 85 C (Tian probe at OUT, zero current). The loaded open loop reached -135 degrees at 4.6 MHz there, short of the 6 MHz planned for the second pole.

## Fix

The nulling resistor went to rhigh 1/10 um (about 14 kOhm at tt, 9 kOhm at fast), which puts a left-half-plane zero near the second pole. The same decks then gave 61.4 degrees on 10 kOhm and 58.0 degrees on 1 MOhm at fast, and 58 degrees or more at every crossing tried. On 1 MOhm the margin is set mostly by Cf against the 100 pF at the input, not by the op-amp.
