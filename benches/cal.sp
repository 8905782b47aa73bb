Calibration from power-up, RANGE held at 111 and GAIN_CAL held high throughout
.include ../circuits/tia.spice
.include pins.inc
.include ctrl.inc
.param vdd=3.3 vddd=1.2
* KLU runs this transient about a fifth faster than Sparse, with the same results
.options klu

* reset released at 20 us, 1 MOhm selected
vrst rst_src 0 pwl(0 0 20u 0 20.005u {vddd})
vr2 r2_src 0 pwl(0 0 10u {vddd})
vr1 r1_src 0 pwl(0 0 10u {vddd})
vr0 r0_src 0 pwl(0 0 10u {vddd})
* A GAIN_CAL level held through reset and calibration must leave the source off.
vgc gc_src 0 pwl(0 0 10u {vddd})
isens 0 iin dc 0

.control
save v(iin) v(vref) v(vout) v(cal_done) i(vdda) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* ngspice drops trtol to 1 wherever an XSPICE device sits, here the bridges and the logic, which
* takes 60 % more time steps for the same figures; ngspice's own default of 7 is restored
set xtrtol=7
tran 100n 121u
meas tran tdone when v(cal_done)=0.6 rise=1
let vdiff = v(iin) - v(vref)
meas tran vres avg vdiff from=119u to=120u
meas tran idda avg i(vdda) from=112u to=120u
let drops = v(vref) - v(vout)
meas tran held avg drops from=119u to=120u
let done_us = (tdone - 20u)*1e6
let residual_mv = abs(vres)*1000
let residual_signed_mv = vres*1000
let idd_ua = -idda*1e6
let held_drop_mv = held*1000
let code = 0
let weight = 32
foreach bit trim5 trim4 trim3 trim2 trim1 trim0
  meas tran level find v($bit) at=120u
  if level > 0.6
    let code = code + weight
  end
  let weight = weight/2
end
print done_us residual_mv residual_signed_mv idd_ua code held_drop_mv
.endc
.end
