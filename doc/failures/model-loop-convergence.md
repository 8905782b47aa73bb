# model bench: closed-loop operating point lost on 200 kOhm

**Seen in.** The model bench's closed-loop block deck (bias, core, fbarray and rangesel with static controls) at tt, which takes the op-amp's DC gain on each range from two DC points.

**Failure.** The operating point on range 3 (200 kOhm) failed gmin stepping, source stepping and the transient operating point in turn, so the DC sweep was aborted and the gain on that range was not printed. The other seven ranges converged after gmin stepping.

**Cause.** Every range is solved from scratch after its force and sense gates are changed, with the loop closed around an op-amp of about 90 dB. Newton's first steps drive OUT to a rail, where the rhigh model warns of voltages beyond its vmax on the series chain nodes and does not recover.

**Fix.** The deck sets nodesets of VDDA/2 on IIN, OUT, VOUT and every resistor end, the point where the closed loop sits at zero current. All eight ranges now converge at tt, slow and fast, with at most dynamic gmin stepping and no warning from the resistor model.
