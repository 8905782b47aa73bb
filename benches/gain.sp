One-point gain calibration on 1 MOhm, then every range at full scale against the corrected nominal
.include ../circuits/tia.spice
.include pins.inc
.include static.inc
.param vdd=3.3 vddd=1.2
.param code=32 rng=7 ramp=0 gcal=0 gcal_rise=2u

* Static controls of a read (static.inc), the trim at mid-code. The host's readings are
* VREF - VOUT, and each is taken as a difference from the zero-current reading of the
* same range, so the offset left by the trim drops out as it does for the host.
.include sensor.inc
xtia vdda vddd 0 iin vref ibias vout out out cmp ISO PARK TIE FOL CMP_EN CAL_HALF
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0
+ SENSE7 SENSE6 SENSE5 SENSE4 SENSE3 SENSE2 SENSE1 SENSE0 GCAL tia_open
ccmp cmp 0 5f

* The calibration and the range walk each start from the first guess of their own levels.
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

* every range from zero to full scale in four steps and back, each step and each range starting
* from the last, and its reading against the corrected nominal; one op from the first guess serves
* them all, where an op from nothing for each range took 1,200 Newton steps of gmin stepping
alterparam rng = 0
reset
dc vfrac 0 2 0.25 vrng 0 7 1
let drops = v(vref) - v(vout)
let k = 0
while k < 8
  let errors[k] = 100 * ((drops[9*k + 4] - drops[9*k]) / gain - 1)
  let k = k + 1
end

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
