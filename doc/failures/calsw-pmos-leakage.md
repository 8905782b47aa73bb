# Calibration switches: PMOS halves leak into IIN

## What failed

The first calsw used complementary gates everywhere. In a DC operating point of the core in normal operation (ISO on, PARK, TIE and FOL off, IIN and VREF at 1.8 V, OUT 1.4 V below) at ff, 3.6 V, 85 C, 7.1 pA flowed into IIN, and it did not depend on OUT. Removing devices one at a time showed that the off PMOS halves of PARK, TIE and the inner follower gate leaked by GIDL (gate and well at VDDA, drain at VREF), and that the on PMOS half of ISO, 8 um wide, added 2.9 pA through its well junction.

## Fix

Every gate on IIN or INN is now NMOS only. VREF sits at VDDA/2, so the NMOS still has 1.5 V or more of gate drive when on. The same operating point now gives 0.11 pA at ff, 3.6 V, 85 C, 0.10 pA at 3.0 V and 85 C, and closed-loop margins and the follower settling are unchanged. The follower gate keeps its complementary outer half on OUT, since its middle node is parked on VREF.
