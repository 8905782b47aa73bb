# lsdown: disabled state with a current path, then an enable glitch

**Seen in.** Transients of lsdown with EN low, then high, then low again, at tt, slow and fast.

**Failure.** Two disable schemes failed before the one kept. With the mirror pulled up and GAIN pulled down, 185 uA flowed while disabled, from the mirror pull-up through the input pair (whose gates sit at VREF) into the GAIN pull-down. With GAIN and OUT_HV pulled up instead, no current flowed, but OUT pulsed to a full logic high for about 50 ns after EN rose, because the second-stage load turned on while XM5 was still held off.

**Fix.** Only the mirror node and OUT_HV are pulled to VDDA. GAIN then rests about a threshold below INN through the pair, which holds XM5 on, so at enable OUT stays low until the pair decides. The largest OUT excursion after enable is now 0.6 mV, and the disabled supply current is 0.35 pA (tt) to 63 pA (ff, 85 C).
