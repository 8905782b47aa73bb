# Static benches: time step too small during the supply ramp

## What failed

The trim bench at slow stopped at codes 33 and 63 with "Timestep too small ... trouble with node
vref" 5.56 us into the supply ramp (`signoff sim signoff/tia.toml trim --corner slow`). The same
deck passed with a 20 ns maximum step, with trapezoidal integration or with reltol=1e-3, so the
ramp had met a numerical corner of the solver rather than a fault of the circuit.

## Fix

The benches that hold the logic pins static (offset, trim, loop, noise, drift) start from the
operating point at full supply, with `.param ramp=0` in benches/pins.inc. Power-up from zero stays
in the cal and read benches, whose logic runs through it. Those two passed at every corner and in
the mismatch run.
