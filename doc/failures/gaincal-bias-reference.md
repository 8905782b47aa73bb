# Gain-calibration source: the bias block's PMOS reference is too coarse

## What failed

The first gain-calibration source was a 2/2 um PMOS with a 2/1 um cascode, a fifth of the bias block's 10/2 um reference on VBP and VBPC, as planned. A scratch deck of the bias block and that copy, 40 draws of the kit's mismatch at tt and 3.0 V with the copy's output held at VDDA/2, gave 1.0376 uA mean and 2.3 % sigma. The reference is itself a copy of the 4/4 um IBIAS diode through another 4/4 um NMOS (16 um2 each, near weak inversion), so the copy carries the mismatch of three small devices and a systematic error of 3.8 %. Against the 1 % of the gain-calibration rows, with the ranges' own 0.15 to 0.3 % sigma, nothing was left.

## Fix

IBIAS now lands on its own diode in circuits/gaincal.spice: five 8/80 um NMOS units in strong inversion (gm/I near 3) under a cascode diode. A copy of five units feeds a PMOS reference of five 10/50 um units in a low-voltage cascode diode. One unit of that reference, cascoded, is the 1 uA source, and a further PMOS copy feeds the bias block with the 5 uA it had from the pin. The same scratch deck with 40 draws gave 1.00007 uA mean and 0.13 % sigma, and the systematic error stays within 0.003 % at ss, -20 C, 3.0 V and ff, 85 C, 3.6 V. The analog supply rises by 11 uA (128.6 uA in the cal bench at tt, against 170 uA). The chain takes about 10000 um2.
