# lsdown: first cut needed 0.95 us to resolve 10 mV

**Seen in.** A transient of lsdown driving a sg13g2_buf_2 input, INP stepped from INN - 10 mV to INN + 10 mV, at tt, slow and fast.

**Failure.** OUT rose 757 ns (tt) and 948 ns (fast) after the step, against 1 us.

**Cause.** The mirror (4/4 um) and the second-stage PMOS (16/4 um, sized for matching) loaded the mirror and GAIN nodes with a large gate and Miller capacitance, which the pair charged with less than 1 uA of signal current.

**Fix.** The mirror became 2/2 um and the second-stage PMOS 4/1 um (same 4:1 current ratio). The step now takes 79 to 115 ns over the corners. The pair was widened to 32/2 um at the same time, which brought the offset sigma from 2.9 to 1.7 mV.
