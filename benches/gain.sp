One-point gain calibration on 1 MOhm, then every range at full scale against the corrected nominal
.include ../circuits/tia.spice
.include pins.inc
.include static.inc
.param vdd=3.3 vddd=1.2
.param code=32 rng=7 ramp=0 gcal=0 gcal_rise=2u

* Static controls of a read (static.inc), the trim at mid-code. The host's readings are
* VREF - VOUT, and each is taken as a difference from the zero-current reading of the
* same range, so the offset left by the trim drops out as it does for the host.
isens 0 iin dc 0
xtia vdda vddd 0 iin vref ibias vout out out cmp ISO PARK TIE FOL CMP_EN CAL_HALF
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0
+ SENSE7 SENSE6 SENSE5 SENSE4 SENSE3 SENSE2 SENSE1 SENSE0 GCAL tia_open
ccmp cmp 0 5f

* Each setting starts from the first guess of its own levels. A DC sweep across settings
* would have to flip the shifters' latches from the last solution, which can fail.
.include guess.inc
.nodeset v(iin)={vdd/2} v(out)={vdd/2} v(vout)={vdd/2}

.control
* Vectors made before the first analysis live in the constant plot, where every
* later plot can read and write them.
save v(vout) v(vref)
let gain = 0
let errors = vector(8)

* the host's calibration on 1 MOhm at zero sensor current: GAIN_CAL low at the op, then high from
* 2 us; a transient carries the shifter's latch over, where a new op can fail at ff and -20 C
tran 100n 60u
let drop = v(vref) - v(vout)
meas tran zero_cal avg drop from=1u to=2u
meas tran with_cal avg drop from=58u to=60u
meas tran spread pp drop from=55u to=60u
let gain = (with_cal - zero_cal) / (1u * 1meg)
echo "gain: factor $&gain, settled to $&spread V over the last 5 us"

* every range from zero to full scale in four steps, each starting from the last, and its reading
* against the corrected nominal
alterparam rng = 0
reset
dc isens 0 100u 25u
let errors[0] = 100 * ((v(vref)[4] - v(vout)[4] - v(vref)[0] + v(vout)[0]) / (gain * 10k * 100u) - 1)
alterparam rng = 1
reset
dc isens 0 20u 5u
let errors[1] = 100 * ((v(vref)[4] - v(vout)[4] - v(vref)[0] + v(vout)[0]) / (gain * 50k * 20u) - 1)
alterparam rng = 2
reset
dc isens 0 10u 2.5u
let errors[2] = 100 * ((v(vref)[4] - v(vout)[4] - v(vref)[0] + v(vout)[0]) / (gain * 100k * 10u) - 1)
alterparam rng = 3
reset
dc isens 0 5u 1.25u
let errors[3] = 100 * ((v(vref)[4] - v(vout)[4] - v(vref)[0] + v(vout)[0]) / (gain * 200k * 5u) - 1)
alterparam rng = 4
reset
dc isens 0 2.5u 0.625u
let errors[4] = 100 * ((v(vref)[4] - v(vout)[4] - v(vref)[0] + v(vout)[0]) / (gain * 400k * 2.5u) - 1)
alterparam rng = 5
reset
dc isens 0 1.666667u 0.4166667u
let errors[5] = 100 * ((v(vref)[4] - v(vout)[4] - v(vref)[0] + v(vout)[0]) / (gain * 600k * 1.666667u) - 1)
alterparam rng = 6
reset
dc isens 0 1.25u 0.3125u
let errors[6] = 100 * ((v(vref)[4] - v(vout)[4] - v(vref)[0] + v(vout)[0]) / (gain * 800k * 1.25u) - 1)
alterparam rng = 7
reset
dc isens 0 1u 0.25u
let errors[7] = 100 * ((v(vref)[4] - v(vout)[4] - v(vref)[0] + v(vout)[0]) / (gain * 1meg * 1u) - 1)

let error_10k_pct = errors[0]
let error_50k_pct = errors[1]
let error_100k_pct = errors[2]
let error_200k_pct = errors[3]
let error_400k_pct = errors[4]
let error_600k_pct = errors[5]
let error_800k_pct = errors[6]
let error_1m_pct = errors[7]
print gain error_10k_pct error_50k_pct error_100k_pct error_200k_pct error_400k_pct error_600k_pct error_800k_pct error_1m_pct
let k = 0
while k < 8
  let error_pct = errors[k]
  print error_pct
  let k = k + 1
end
.endc
.end
