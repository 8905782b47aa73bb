# Core layout: control tracks beside D2 flip the first trim decision

## What failed

With the core drawn and extracted, `signoff sim signoff/tia.toml cal --corner tt --samples 0` ended at code 32 with a residual of 0.453 mV, over the 0.35 mV target (the schematic core gives code 31 and 0.072 mV in the same run). DRC and LVS were clean and the untrimmed offset was unchanged at -0.453 mV.

## Cause

The tracks in each channel ran in the order the devices named their nets, so D2 lay beside FOL (7.9 fF in the extracted netlist), D1 and D2 beside T5 and T5_B (9.8 and 9.6 fF) and INN beside ISO (13.3 fF). The first compare step tests code 31.5, where the offset is only about -0.2 mV, and the open-loop output moves about 11 mV in the 4 us step. A full-supply edge on FOL through 8 fF into D2 moves OUT by a few mV through the 2 pF Miller capacitor, which was enough to keep the MSB.

## Fix

Tracks and spines are now grouped as amplifier nodes, then quiet nets (supplies, VREF, bias), then the control lines, so a quiet net always lies between the two. The largest coupling from a control line to D1, D2, INN or INP fell to 1.2 fF, mostly the switches' own overlap, and the same cal run ends at code 31 with 0.058 mV. The margin of that first decision is a property of the calibration itself, and the layout must keep control lines off D1, D2, OUT and the inputs.
