# rangesel: force gates too narrow at the hot crossings

**Seen in.** A DC sweep of each force gate's Ron with OUT from 0.1 V to VREF + 50 mV, run at the three corners and then at the crossings (ss at 85 C, ff at -20 C, ff at 3.0 V and 85 C, ss at 3.6 V).

**Failure.** The first sizes (80, 16, 8, 4, 2 um for ranges 0 to 4) met the limits at the three corners with 27% to spare, but at ff, 3.0 V, 85 C they used 98% of the 1% limit, and at ss, 3.0 V, 85 C range 0 reached 93 Ohm against 100 Ohm.

**Cause.** At 3.0 V the gate drive at VREF is only 1.5 V less a body-affected threshold, and 85 C lowers the mobility, while at ff and 85 C the resistors are at their smallest (x0.655), so the 1% limit is tightest exactly where the gate is weakest.

**Fix.** Ranges 0 to 4 were widened by 25% (100, 20, 10, 5, 2.5 um). The worst share of the limit is now 78%, at ff, 3.0 V, 85 C.
