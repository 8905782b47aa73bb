# Bias: PMOS cascode gate too low

## What failed

The first VBPC diode was a 1/4 um PMOS at 5 uA. Its VSG of 1.84 V at tt put VBPC at 1.46 V, so the unit current sources ran at 0.73 V of Vsd and the op-amp tail kept very little headroom for a 3.0 V supply. This was seen in the first open-loop operating point at tt, 3.3 V, 27 C.

## Fix

The diode became 2/2 um. VBPC now sits at 2.06 V at tt, and the units keep about 0.3 V of Vsd (0.27 V at ss, 3.0 V, -20 C, where the tail cascode still has 0.38 V).
