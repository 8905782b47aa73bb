* Sensor current set by node FRAC as a share of the full scale of the range that node RNGV selects
* (static.inc). FRAC from 0 to 1 takes it to full scale and from 1 to 2 back to zero, so that in a
* DC sweep of vfrac inside a sweep of vrng every range change is made at zero current: a change made
* together with the step back from full scale left the unselected strings without a solution.
vfrac frac 0 dc 0
bsens 0 iin i = (1 - abs(1 - v(frac))) * (v(rngv) < 0.5 ? 100u : v(rngv) < 1.5 ? 20u : v(rngv) < 2.5 ? 10u
+ : v(rngv) < 3.5 ? 5u : v(rngv) < 4.5 ? 2.5u : v(rngv) < 5.5 ? (1u/0.6) : v(rngv) < 6.5 ? 1.25u : 1u)
