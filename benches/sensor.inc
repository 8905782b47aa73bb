* Sensor current as a share of the full scale of the range that node RNGV selects (static.inc), set
* by node FRAC, so that one DC sweep of vfrac inside a sweep of vrng walks every range to full scale
vfrac frac 0 dc 0
bsens 0 iin i = v(frac) * (v(rngv) < 0.5 ? 100u : v(rngv) < 1.5 ? 20u : v(rngv) < 2.5 ? 10u
+ : v(rngv) < 3.5 ? 5u : v(rngv) < 4.5 ? 2.5u : v(rngv) < 5.5 ? (1u/0.6) : v(rngv) < 6.5 ? 1.25u : 1u)
