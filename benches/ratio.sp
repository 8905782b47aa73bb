Ratio of the 1 MOhm to the 10 kOhm transimpedance, through the whole macro with its loop closed
.include ../circuits/tia.spice
.include pins.inc
.include static.inc
.param vdd=3.3 vddd=1.2
.param code=32 rng=0 ramp=0

* Static controls of a read (static.inc), the trim at mid-code: the op-amp holds IIN on VREF and
* drives OUT through the force gate, VOUT is read through the sense gate. The offset is the same at
* both ends of a band, so the slopes carry the resistors and the gates, not the offset.
isens 0 iin dc 0
* tia_open with its two OUT ports on one node, as tia joins them, so that the node names of the
* first guess (guess.inc) hold here as in the loop bench
xtia vdda vddd 0 iin vref ibias vout out out cmp ISO PARK TIE FOL CMP_EN CAL_HALF
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0
+ SENSE7 SENSE6 SENSE5 SENSE4 SENSE3 SENSE2 SENSE1 SENSE0 GCAL tia_open
ccmp cmp 0 5f

* The op starts at zero current with IIN, OUT and VOUT on VREF; each sweep step then starts from
* the last, so the loop is followed to full scale (an op at full scale can miss the loop's point).
.include guess.inc
.nodeset v(iin)={vdd/2} v(out)={vdd/2} v(vout)={vdd/2}

.control
* Slope over each band: 20 to 100 uA on 10 kOhm, 0.2 to 1 uA on 1 MOhm (OUT 0.2 V to 1 V below VREF)
save v(vout) v(iin) v(vref)
dc isens 0 100u 20u
let r10k = (v(vout)[1] - v(vout)[5]) / (100u - 20u)
let iin_mv = 1000*(v(iin)[5] - v(vref)[5])
echo "ratio: 10 kOhm slope $&r10k Ohm, IIN $&iin_mv mV from VREF at 100 uA"
set lowplot = $curplot

alterparam rng = 7
reset
dc isens 0 1u 0.2u
let r1m = (v(vout)[1] - v(vout)[5]) / (1u - 0.2u)
let iin_mv = 1000*(v(iin)[5] - v(vref)[5])
echo "ratio: 1 MOhm slope $&r1m Ohm, IIN $&iin_mv mV from VREF at 1 uA"

let error_pct = 100 * (r1m / {$lowplot}.r10k / 100 - 1)
echo "error_pct = $&error_pct"
.endc
.end
