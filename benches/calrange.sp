Calibration from power-up on 10 kOhm, a 20 uA sensor current switched on as CAL_DONE rises
.include ../circuits/tia.spice
.include pins.inc
.include ctrl.inc
.param vdd=3.3 vddd=1.2
.options klu

* reset released at 20 us, 10 kOhm selected
vrst rst_src 0 pwl(0 0 20u 0 20.005u {vddd})
vr2 r2_src 0 dc 0
vr1 r1_src 0 dc 0
vr0 r0_src 0 dc 0
vgc gc_src 0 dc 0

* The sensor follows CAL_DONE through a 0.3 us lag, so it reaches 20 uA about 1 us after the rise.
bstart start 0 v = v(cal_done) > {vddd/2} ? 1 : 0
rstart start lag 300k
clag lag 0 1p
bsens 0 iin i = 20u*v(lag)

.control
save v(iin) v(vref) v(vout) v(cal_done)
* ngspice drops trtol to 1 wherever an XSPICE device sits, here the bridges and the logic;
* ngspice's own default of 7 is restored
set xtrtol=7
tran 100n 125u
meas tran tdone when v(cal_done)=0.6 rise=1
let ta = tdone - 1.5u
let tb = tdone - 0.1u
let tc = tdone + 40u
let error = v(iin) - v(vref)
meas tran before avg error from=$&ta to=$&tb
let swing = abs(error - before)
meas tran excursion max swing from=$&tdone to=$&tc
let drops = v(vref) - v(vout)
let td = tc - 2u
meas tran drop avg drops from=$&td to=$&tc
let done_us = (tdone - 20u)*1e6
let residual_mv = abs(before)*1000
let kick_mv = excursion*1000
let drop_mv = drop*1000
print done_us residual_mv kick_mv drop_mv
.endc
.end
