Offset of the TIA on 10 kOhm with the trim at mid-code
.include ../circuits/tia.spice
.include pins.inc
.include static.inc
.param vdd=3.3 vddd=1.2
.param code=32 rng=0 ramp=0

xtia vdda vddd 0 iin vref ibias vout cmp ISO PARK TIE FOL CMP_EN CAL_HALF
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0
+ SENSE7 SENSE6 SENSE5 SENSE4 SENSE3 SENSE2 SENSE1 SENSE0 GCAL tia
ccmp cmp 0 5f

.control
save v(iin) v(vref)
tran 1u 20u
let vdiff = v(iin) - v(vref)
meas tran vin avg vdiff from=15u to=20u
let vos_mv = vin*1000
print vos_mv
.endc
.end
