One-point gain calibration on 1 MOhm, then every range at full scale against the corrected nominal
.include ../circuits/tia.spice
.include pins.inc
.include static.inc
.param vdd=3.3 vddd=1.2
.param code=32 rng=7 ramp=0 gcal=0 gcal_start=1 gcal_rise=1u gcal_fall=2u

* Static controls of a read (static.inc), the trim at mid-code. The host's readings are
* VREF - VOUT, and each is taken as a difference from the zero-current reading of the
* same range, so the offset left by the trim drops out as it does for the host.
xtia vdda vddd 0 iin vref ibias vout out out cmp ISO PARK TIE FOL CMP_EN CAL_HALF
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0
+ SENSE7 SENSE6 SENSE5 SENSE4 SENSE3 SENSE2 SENSE1 SENSE0 GCAL tia_open
ccmp cmp 0 5f

* The whole procedure is one transient from one op on 1 MOhm. An op from the first guess for each
* range failed on some mismatch draws (a singular matrix inside an unselected resistor string), and
* so did a DC walk across the ranges where a shifter's latch flipped.
* The op starts with the gain source on, so OUT and VOUT start about 1 V below VREF.
.include guess.inc
.nodeset v(iin)={vdd/2} v(out)={vdd/2-gcal_start} v(vout)={vdd/2-gcal_start}

* Range k is selected at zero current as the logic does it: the new force gate ramps on, and the
* sense gate and the old force gate move 36 us later. The old gate is off only near the end of its
* ramp when OUT sits low at full scale, so the range is read at zero 60 us plus 2 us plus 12 time
* constants after the change (its R Cf, 1.6 times nominal for the slow corner: 8.5 to 88 us),
* taken to full scale in 2 us, read again after the same wait, and brought back to zero, which it
* reaches before the next range.
isens 0 iin pwl(0 0 230.5u 0 232.5u 100u 241u 100u 243u 0 332.5u 0 334.5u 20u 353.5u 20u 355.5u 0
+ 463.5u 0 465.5u 10u 492.5u 10u 494.5u 0 621.5u 0 623.5u 5u 661.5u 5u 663.5u 0 818.5u 0
+ 820.5u 2.5u 875.5u 2.5u 877.5u 0 1062.5u 0 1064.5u 1.666667u 1132.5u 1.666667u 1134.5u 0
+ 1342.5u 0 1344.5u 1.25u 1422.5u 1.25u 1424.5u 0 1652.5u 0 1654.5u 1u 1742.5u 1u)

.control
save v(vout) v(vref)
alter @vrng[pwl] = [ 0 7 160u 7 160.001u 0 251.5u 0 251.501u 1 374.5u 1 374.501u 2 521.5u 2 521.501u 3 701.5u 3 701.501u 4 932.5u 4 932.501u 5 1202.5u 5 1202.501u 6 1502.5u 6 1502.501u 7 ]
alter @vrngold[pwl] = [ 0 7 196u 7 196.001u 0 287.5u 0 287.501u 1 410.5u 1 410.501u 2 557.5u 2 557.501u 3 737.5u 3 737.501u 4 968.5u 4 968.501u 5 1238.5u 5 1238.501u 6 1538.5u 6 1538.501u 7 ]
tran 1u 1742.5u
let drop = v(vref) - v(vout)

* The host's calibration on 1 MOhm at zero sensor current, read with GAIN_CAL high from the op
* and again 56 us after it falls at 2 us. Raised just after the op instead, the source stalled the
* transient in one mismatch sample in about forty (doc/failures/gain-bench-gain-cal-edge.md).
meas tran with_cal avg drop from=1u to=2u
meas tran zero_cal avg drop from=58u to=60u
meas tran spread pp drop from=55u to=60u
let gain = (with_cal - zero_cal) / (1u * 1meg)
echo "gain: factor $&gain, settled to $&spread V over the last 5 us"

* every range's full-scale reading against the corrected nominal
compose zeros values 230.5u 332.5u 463.5u 621.5u 818.5u 1062.5u 1342.5u 1652.5u
compose fulls values 241u 353.5u 492.5u 661.5u 875.5u 1132.5u 1422.5u 1742.5u
compose amps values 100u 20u 10u 5u 2.5u 1.666667u 1.25u 1u
compose ohms values 10k 50k 100k 200k 400k 600k 800k 1meg
let errors = vector(8)
let k = 0
while k < 8
  let z1 = zeros[k]
  let z0 = z1 - 2u
  let f1 = fulls[k]
  let f0 = f1 - 2u
  let f5 = f1 - 5u
  meas tran zero avg drop from=$&z0 to=$&z1
  meas tran full avg drop from=$&f0 to=$&f1
  meas tran spread pp drop from=$&f5 to=$&f1
  echo "range $&k: settled to $&spread V over the last 5 us"
  let errors[k] = 100 * ((full - zero) / (gain * ohms[k] * amps[k]) - 1)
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
