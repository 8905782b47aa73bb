Input-referred noise of the TIA on 1 MOhm
.include ../circuits/tia.spice
.include pins.inc
.include static.inc
.param vdd=3.3 vddd=1.2
.param code=32 rng=7 ramp=0
* ngspice runs .noise only with its Sparse solver, not with KLU.
.options sparse

isens 0 iin dc 0 ac 1
xtia vdda vddd 0 iin vref ibias vout cmp ISO PARK TIE FOL CMP_EN CAL_HALF
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0
+ SENSE7 SENSE6 SENSE5 SENSE4 SENSE3 SENSE2 SENSE1 SENSE0 GCAL tia
ccmp cmp 0 5f

* The totals of every device (the last argument of noise) go to a file, from which noise_array.py
* takes the share of the extracted feedback resistors.
.control
op
noise v(vout) isens dec 20 0.1 1k 1
setplot noise2
let in_rms_pa = inoise_total*1e12
let out_rms_uv = onoise_total*1e6
print in_rms_pa out_rms_uv
set filetype=ascii
write noise_totals.raw
.endc
.end
