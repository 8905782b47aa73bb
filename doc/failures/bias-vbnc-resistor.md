# Bias: VBNC port taken out through a resistor

## What failed

VBNC is the top of the IBIAS diode stack, so it had to leave the subcircuit on a second port. The first cut joined IBIAS to VBNC through a 20 um rhigh resistor. Nothing in the op-amp loads VBNC, so that resistor was the node's only element. In a 30-sample mismatch run at tt, 3.0 V (seeds 1 to 30, core in the follower phase at code 32), seeds 10 and 18 gave an operating point with VBN at -529 V and VBNC at -7e16 V, and an offset of -1280 mV. The rhigh model also printed vmax warnings for that instance on every run.

## Fix

The resistor was replaced by a PMOS held on (gate at VSS, bulk at VDDA). It carries no DC current either, but gives the node a well-behaved conductance. The same 30 seeds then gave an offset mean of -0.44 mV and a sigma of 0.57 mV, with no outliers.
