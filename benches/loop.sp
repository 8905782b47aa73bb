Closed-loop phase margin on every range, at zero and full-scale current
.include ../circuits/tia.spice
.include pins.inc
.include static.inc
.param vdd=3.3 vddd=1.2
.param code=32 rng=0 isig=0 ramp=0

isens 0 iin dc {isig}
xtia vdda vddd 0 iin vref ibias vout outc outl cmp ISO PARK TIE FOL CMP_EN CAL_HALF
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0
+ SENSE7 SENSE6 SENSE5 SENSE4 SENSE3 SENSE2 SENSE1 SENSE0 tia_open
ccmp cmp 0 5f

* Tian probe between the core's output (outc) and the force gates (outl)
vprobe outc outl dc 0 ac 1
iprobe 0 outc dc 0 ac 0

* Full scale is 1 V over the range's nominal resistance; the bench checks both ends on all eight ranges.
.control
let rnom = vector(8)
let rnom[0] = 10k
let rnom[1] = 50k
let rnom[2] = 100k
let rnom[3] = 200k
let rnom[4] = 400k
let rnom[5] = 600k
let rnom[6] = 800k
let rnom[7] = 1meg
let k = 0
while k < 8
  let j = 0
  while j < 2
    let current = j/rnom[k]
    alterparam rng = $&k
    alterparam isig = $&current
    reset
    ac dec 20 1 100meg
    set first = $curplot
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 20 1 100meg
    set second = $curplot
    let vx1 = {$first}.v(outc)
    let ix1 = {$first}.i(vprobe)
    let vx2 = {$second}.v(outc)
    let ix2 = {$second}.i(vprobe)
    let denom = 2*(ix1*vx2 - vx1*ix2) + vx1 + ix2
    let loopgain = -1/(1 - 1/denom)
    let gmag = mag(loopgain)
    let gphase = cph(loopgain)*180/pi
    let npoints = length(gmag)
    let n = 1
    let pm_deg = -999
    let ugf_hz = 0
    while n < npoints
      if gmag[n] < 1
        if gmag[n-1] >= 1
          let share = log10(gmag[n-1])/(log10(gmag[n-1]) - log10(gmag[n]))
          let pm_deg = 180 + gphase[n-1] + share*(gphase[n] - gphase[n-1])
          let ugf_hz = frequency[n-1]*(frequency[n]/frequency[n-1])^share
          let n = npoints
        end
      end
      let n = n + 1
    end
    let dc_gain_db = db(gmag[0])
    echo "range $&k current $&current"
    print pm_deg ugf_hz dc_gain_db
    let j = j + 1
  end
  let k = k + 1
end
.endc
.end
