# Drift bench: temperature lost at reset

## What failed

The first version of the drift bench set `option temp` once for each temperature and then ran `reset` for each code. The run log showed every analysis at 27 C and the bench printed a change of exactly 0 %, because a reset restores the temperature card of the corner.

## Fix

The bench sets the temperature after each reset. The log now shows -20 C and 85 C, and the first-cut circuits give +28.3 % at tt, which matches the trim steps measured at those temperatures (x1.28).
