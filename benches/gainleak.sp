Leakage of the gain-calibration path into IIN while it is off
.include ../circuits/gaincal.spice
.include ../circuits/bias.spice
.param vdd=3.3 vddd=1.2

* IBIAS input mirror feeding the bias block, as in the macro; the source held off by its
* shifted levels (EN on VSS, EN_B on VDDA) through 100 Ohm
vdda vdda 0 dc {vdd}
ibias vdda ibias dc 5u
xgcal vdda 0 ibias feed iin vref en en_b gaincal
xbias vdda 0 feed vbp vbpc vbn vbnc bias
ven ens 0 dc 0
ren ens en 100
venb enbs 0 dc {vdd}
renb enbs en_b 100

* VREF at half supply through 1 kOhm, IIN held a residual offset away from it on either side
evref vref_src 0 vdda 0 0.5
rvref vref_src vref 1k
vin iin vref dc 0

.control
save i(vin)
dc vin -0.6m 0.6m 1.2m
let leak = abs(i(vin))
let leakage_pa = 1e12 * vecmax(leak)
print leakage_pa
.endc
.end
