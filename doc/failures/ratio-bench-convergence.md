# ratio bench: singular matrix with a current-driven OUT

**Seen in.** The ratio deck at tt, slow and fast, nominal and seeds 1 to 30, with the sensor current forced into OUT by a current source.

**Failure.** 74 of 93 runs printed "singular matrix" on the inner nodes of unselected series chains, and needed gmin stepping to find the operating point. One run also failed both gmin stepping methods and only converged by source stepping. The figure was still printed, but a run that depends on source stepping can fail outright.

**Cause.** With OUT fed by a current source, Newton's first steps push OUT far beyond the rails, and the rhigh model's conductance on the floating chain nodes collapses there.

**Fix.** OUT is driven by a voltage source 0.2 V and 1 V below VREF, and the current is read at the source that holds IIN on VREF. Every run now converges directly, and the slope agrees with the current-driven runs to the fourth digit.
