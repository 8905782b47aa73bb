Ratio of the 1 MOhm range to the 10 kOhm range, on the feedback array alone
.param vdd=3.0

* The far ends are held 1 V below VREF, as the op-amp holds them at full scale, and 101 uA into IIN
* splits into 100 uA through the 10 kOhm range and 1 uA through the 1 MOhm range. The other range
* ends float on IIN.
xfb iin re0 re1 re2 re3 re4 re5 re6 re7 0 fbarray
isens 0 iin dc 101u
vlow re0 0 dc {vdd/2 - 1}
vhigh re7 0 dc {vdd/2 - 1}

.control
save v(iin) v(re0) v(re7) i(vlow) i(vhigh)
op
let r10k = (v(iin) - v(re0)) / i(vlow)
let r1m = (v(iin) - v(re7)) / i(vhigh)
let error_pct = 100 * (r1m / r10k / 100 - 1)
echo "array: 10 kOhm range $&r10k Ohm, 1 MOhm range $&r1m Ohm, IIN at $&v(iin) V"
echo "error_pct = $&error_pct"
.endc
.end
