Over-range clip and recovery of the TIA on 10 kOhm, through the whole macro with its loop closed
.include ../circuits/tia.spice
.include pins.inc
.include static.inc
.param vdd=3.3 vddd=1.2
.param code=32 rng=0 ramp=0

* sensor: 150 uA held, then a 100 ns edge down to half scale at 2 us
isens 0 iin dc 150u pwl(0 150u 2u 150u 2.1u 50u)

* tia_open with its two OUT ports on one node, as tia joins them, so that guess.inc holds
xtia vdda vddd 0 iin vref ibias vout out out cmp ISO PARK TIE FOL CMP_EN CAL_HALF
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0
+ SENSE7 SENSE6 SENSE5 SENSE4 SENSE3 SENSE2 SENSE1 SENSE0 GCAL tia_open
ccmp cmp 0 5f

.include guess.inc
.nodeset v(iin)={vdd/2} v(out)={vdd/2} v(vout)={vdd/2}

.control
save v(vout) v(vref)

* Recovery: from the 150 uA operating point, back within 0.5% of the final reading
tran 50n 15u
let drop = v(vref) - v(vout)
let start_reading = drop[0]
let final = -1
let back_time = -1
let settling = -1
meas tran final avg drop from=12u to=15u
meas tran settling pp drop from=12u to=15u
let band = abs(drop/final - 1)
meas tran back_time when band=0.005 fall=last from=2u
set recovery = $curplot

* Sweep from zero, each step starting from the last. Past the clip the op-amp rails, IIN runs
* up with the current and each step is slow. VOUT cannot fall below VSS, so the sweep ends 2 uA
* past the current at which the half-scale slope of the transient reaches 1.02 VREF.
let vref_volts = v(vref)[0]
let top = ceil(1e6*1.02*vref_volts*50u/final + 2)*1u
set top = "$&top"
dc isens 0 $top 1u
let amps = "i-sweep"
let drop = v(vref) - v(vout)
let slope = (drop[100] - drop[20]) / (amps[100] - amps[20])
let line = drop[20] + slope*(amps - amps[20])
let departure = abs(drop/line - 1)
let clip_amps = -1
meas dc clip_amps when departure=0.01 rise=1 from=20u
echo "clip: slope $&slope Ohm, sweep to $top A"

* A failed measure keeps the value set before it, so no figure is printed then.
if clip_amps > 0
  let clip_ua = clip_amps*1e6
  print clip_ua
else
  echo "clip: no departure of 1% up to $top A"
end

* An operating point taken over range can miss the loop's point, so the transient must
* start on the sweep's reading at 150 uA, or on its plateau when the loop has clipped there.
let expected = min(drop[20] + slope*(150u - amps[20]), drop[length(drop) - 1])
let start_error_mv = 1000*abs({$recovery}.start_reading - expected)
let final = {$recovery}.final
let back_time = {$recovery}.back_time
let settling_pct = 100*{$recovery}.settling/final
echo "recovery: start $&start_error_mv mV off the sweep, final reading $&final V, $&settling_pct % over its window"

* The final reading must hold to a tenth of the band, or the run ended too early to judge.
if back_time > 0 & final > 0 & start_error_mv < 5 & settling_pct >= 0 & settling_pct < 0.05
  let recover_us = (back_time - 2u)*1e6
  print recover_us
else
  echo "recovery: not measured"
end
.endc
.end
