* Static logic levels for the macro's control pins, set by parameters
* trim code, range, the mode bits (iso park tie fol cmp_en cal_half) and the gain-calibration source,
* which starts at gcal_start, is high from gcal_rise to gcal_fall and ends at gcal
.param code=32 rng=0 iso=1 park=0 tie=0 fol=0 cmpen=0 calh=0 gcal=0 gcal_start=0 gcal_rise=1 gcal_fall=2
.param frc=1 sns=1
vsiso siso 0 {vddd*iso}
vspark spark 0 {vddd*park}
vstie stie 0 {vddd*tie}
vsfol sfol 0 {vddd*fol}
vscmpe scmpe 0 {vddd*cmpen}
vscalh scalh 0 {vddd*calh}
vsgcal sgcal 0 dc {vddd*gcal_start} pwl(0 {vddd*gcal_start} {gcal_rise} {vddd*gcal_start} {gcal_rise+5n} {vddd} {gcal_fall} {vddd}
+ {gcal_fall+5n} {vddd*gcal})
vst5 st5 0 {vddd*(floor(code/32)%2)}
vst4 st4 0 {vddd*(floor(code/16)%2)}
vst3 st3 0 {vddd*(floor(code/8)%2)}
vst2 st2 0 {vddd*(floor(code/4)%2)}
vst1 st1 0 {vddd*(floor(code/2)%2)}
vst0 st0 0 {vddd*(code%2)}
* The range levels follow the node RNGV, which a bench can step through the ranges by altering the
* pwl of vrng; range 7 also holds above it. A bench that changes range as the logic does lets RNGOLD
* follow later: the force gates of both nodes' ranges are on, and the sense gate follows RNGOLD.
vrng rngv 0 dc {rng} pwl(0 {rng} 1 {rng})
vrngold rngold 0 dc {rng} pwl(0 {rng} 1 {rng})
bsf7 sf7 0 v = {vddd*frc} * max(v(rngv) > 6.5, v(rngold) > 6.5)
bsf6 sf6 0 v = {vddd*frc} * max(abs(v(rngv) - 6) < 0.5, abs(v(rngold) - 6) < 0.5)
bsf5 sf5 0 v = {vddd*frc} * max(abs(v(rngv) - 5) < 0.5, abs(v(rngold) - 5) < 0.5)
bsf4 sf4 0 v = {vddd*frc} * max(abs(v(rngv) - 4) < 0.5, abs(v(rngold) - 4) < 0.5)
bsf3 sf3 0 v = {vddd*frc} * max(abs(v(rngv) - 3) < 0.5, abs(v(rngold) - 3) < 0.5)
bsf2 sf2 0 v = {vddd*frc} * max(abs(v(rngv) - 2) < 0.5, abs(v(rngold) - 2) < 0.5)
bsf1 sf1 0 v = {vddd*frc} * max(abs(v(rngv) - 1) < 0.5, abs(v(rngold) - 1) < 0.5)
bsf0 sf0 0 v = {vddd*frc} * max(abs(v(rngv) - 0) < 0.5, abs(v(rngold) - 0) < 0.5)
bss7 ss7 0 v = {vddd*sns} * (v(rngold) > 6.5)
bss6 ss6 0 v = {vddd*sns} * (abs(v(rngold) - 6) < 0.5)
bss5 ss5 0 v = {vddd*sns} * (abs(v(rngold) - 5) < 0.5)
bss4 ss4 0 v = {vddd*sns} * (abs(v(rngold) - 4) < 0.5)
bss3 ss3 0 v = {vddd*sns} * (abs(v(rngold) - 3) < 0.5)
bss2 ss2 0 v = {vddd*sns} * (abs(v(rngold) - 2) < 0.5)
bss1 ss1 0 v = {vddd*sns} * (abs(v(rngold) - 1) < 0.5)
bss0 ss0 0 v = {vddd*sns} * (abs(v(rngold) - 0) < 0.5)

* 100 Ohm of source impedance on every pin
riso siso ISO 100
rpark spark PARK 100
rtie stie TIE 100
rfol sfol FOL 100
rcmpe scmpe CMP_EN 100
rcalh scalh CAL_HALF 100
rgcal sgcal GCAL 100
rt5 st5 TRIM5 100
rt4 st4 TRIM4 100
rt3 st3 TRIM3 100
rt2 st2 TRIM2 100
rt1 st1 TRIM1 100
rt0 st0 TRIM0 100
rf7 sf7 FORCE7 100
rf6 sf6 FORCE6 100
rf5 sf5 FORCE5 100
rf4 sf4 FORCE4 100
rf3 sf3 FORCE3 100
rf2 sf2 FORCE2 100
rf1 sf1 FORCE1 100
rf0 sf0 FORCE0 100
rs7 ss7 SENSE7 100
rs6 ss6 SENSE6 100
rs5 ss5 SENSE5 100
rs4 ss4 SENSE4 100
rs3 ss3 SENSE3 100
rs2 ss2 SENSE2 100
rs1 ss1 SENSE1 100
rs0 ss0 SENSE0 100
