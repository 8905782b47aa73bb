Gain correction taken at 27 C on 1 MOhm and read at -20 and 85 C
.include ../circuits/tia.spice
.include pins.inc
.include static.inc
.param vdd=3.3 vddd=1.2
.param code=32 rng=7 ramp=0 gcal=0

isens 0 iin dc 0
xtia vdda vddd 0 iin vref ibias vout out out cmp ISO PARK TIE FOL CMP_EN CAL_HALF
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0
+ SENSE7 SENSE6 SENSE5 SENSE4 SENSE3 SENSE2 SENSE1 SENSE0 GCAL tia_open
ccmp cmp 0 5f

.include guess.inc
.nodeset v(iin)={vdd/2} v(out)={vdd/2} v(vout)={vdd/2}

.control
* The die's temperature moves after the host has calibrated, so this deck sweeps the
* temperature itself: the host's difference read (GAIN_CAL low, then high) at 27 C and
* at each end of the range, as the error a 27 C correction leaves there.
save v(vout) v(vref)
let high = @vsiso[dc]
let cold_pct = 0
let hot_pct = 0
if high < 0.9
  echo "gaindrift: no logic level on ISO"
  quit 1
end

dc temp 27 -20 -47 vsgcal 0 $&high $&high
let drop = v(vref) - v(vout)
let cold_pct = 100 * ((drop[3] - drop[1]) / (drop[2] - drop[0]) - 1)

dc temp 27 85 58 vsgcal 0 $&high $&high
let drop = v(vref) - v(vout)
let hot_pct = 100 * ((drop[3] - drop[1]) / (drop[2] - drop[0]) - 1)
print cold_pct hot_pct
.endc
.end
