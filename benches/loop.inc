* Loop bench fixture: the macro with its loop broken open by a Tian probe, fed by the sensor current.
* benches/loop.py puts it behind the sign-off header and cells, with pins.inc and static.inc.
isens 0 iin dc {isig}
xtia vdda vddd 0 iin vref ibias vout outc outl cmp ISO PARK TIE FOL CMP_EN CAL_HALF
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0
+ SENSE7 SENSE6 SENSE5 SENSE4 SENSE3 SENSE2 SENSE1 SENSE0 GCAL tia_open
ccmp cmp 0 5f

* Tian probe between the core's output (outc) and the force gates (outl): a voltage and a current
* injection, each run once, give the loop gain with the loading of both sides kept.
vprobe outc outl dc 0 ac 1
iprobe 0 outc dc 0 ac 0
