* Static logic levels for the macro's control pins, set by parameters
* trim code, range, and the mode bits: iso park tie fol cmp_en cal_half
.param code=32 rng=0 iso=1 park=0 tie=0 fol=0 cmpen=0 calh=0
.param frc=1 sns=1
vsiso siso 0 {vddd*iso}
vspark spark 0 {vddd*park}
vstie stie 0 {vddd*tie}
vsfol sfol 0 {vddd*fol}
vscmpe scmpe 0 {vddd*cmpen}
vscalh scalh 0 {vddd*calh}
vst5 st5 0 {vddd*(floor(code/32)%2)}
vst4 st4 0 {vddd*(floor(code/16)%2)}
vst3 st3 0 {vddd*(floor(code/8)%2)}
vst2 st2 0 {vddd*(floor(code/4)%2)}
vst1 st1 0 {vddd*(floor(code/2)%2)}
vst0 st0 0 {vddd*(code%2)}
vsf7 sf7 0 {vddd*frc*(rng==7)}
vsf6 sf6 0 {vddd*frc*(rng==6)}
vsf5 sf5 0 {vddd*frc*(rng==5)}
vsf4 sf4 0 {vddd*frc*(rng==4)}
vsf3 sf3 0 {vddd*frc*(rng==3)}
vsf2 sf2 0 {vddd*frc*(rng==2)}
vsf1 sf1 0 {vddd*frc*(rng==1)}
vsf0 sf0 0 {vddd*frc*(rng==0)}
vss7 ss7 0 {vddd*sns*(rng==7)}
vss6 ss6 0 {vddd*sns*(rng==6)}
vss5 ss5 0 {vddd*sns*(rng==5)}
vss4 ss4 0 {vddd*sns*(rng==4)}
vss3 ss3 0 {vddd*sns*(rng==3)}
vss2 ss2 0 {vddd*sns*(rng==2)}
vss1 ss1 0 {vddd*sns*(rng==1)}
vss0 ss0 0 {vddd*sns*(rng==0)}

* 100 Ohm of source impedance on every pin
riso siso ISO 100
rpark spark PARK 100
rtie stie TIE 100
rfol sfol FOL 100
rcmpe scmpe CMP_EN 100
rcalh scalh CAL_HALF 100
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
