Range changes at a steady sensor current, after calibration on 1 MOhm
.include ../circuits/tia.spice
.include pins.inc
.include ctrl.inc
.param vdd=3.3 vddd=1.2
.options klu

* The host's changes: 1 MOhm to 800 kOhm at 1 uA, given 160 us since 800 kOhm settles slowest,
* then 800 kOhm to 50 kOhm with bit 2 written 0.75 us before the clock edge at 282 us and bits 1
* and 0 0.75 us after it, then 50 kOhm to 10 kOhm and back at 20 uA, 50 kOhm to 200 kOhm and
* 200 kOhm to 100 kOhm at 5 uA, each of these given 120 us.
vrst rst_src 0 pwl(0 0 20u 0 20.005u {vddd})
vr2 r2_src 0 pwl(0 0 10u {vddd} 281.25u {vddd} 281.255u 0)
vr1 r1_src 0 pwl(0 0 10u {vddd} 282.75u {vddd} 282.755u 0 705u 0 705.005u {vddd})
vr0 r0_src 0 pwl(0 0 10u {vddd} 120.5u {vddd} 120.505u 0 282.75u 0 282.755u {vddd} 433u {vddd} 433.005u 0
+ 553u 0 553.005u {vddd} 825u {vddd} 825.005u 0)
vgc gc_src 0 dc 0
isens 0 iin pwl(0 0 85u 0 86u 1u 401.5u 1u 402.5u 20u 673.5u 20u 674.5u 5u)

.control
save v(iin) v(vref) v(vout) v(cal_done)
* ngspice drops trtol to 1 wherever an XSPICE device sits, here the bridges and the logic;
* ngspice's own default of 7 is restored
set xtrtol=7
tran 100n 945u

* changes: the pins' first write, the codes and the current
compose starts values 120.5u 281.25u 433u 553u 705u 825u
compose froms values 7 6 1 0 1 3
compose tos values 6 1 0 1 3 2
compose amps values 1u 1u 20u 20u 5u 5u
compose segments values 160u 120u 120u 120u 120u 120u
let error = v(iin) - v(vref)
let drop = v(vref) - v(vout)
let kick_mv = 0
let settle_us = 0
let m = 0
while m < 6
  let t0 = starts[m]
  let tb = t0 - 3u
  let ta = t0 - 0.5u
  let tend = t0 + segments[m]
  let tf = tend - 3u
  let tg = tend - 0.5u
  meas tran before avg error from=$&tb to=$&ta
  let swing = abs(error - before)
  meas tran excursion max swing from=$&t0 to=$&tend
  meas tran final avg drop from=$&tf to=$&tg
  let deviation = abs(drop - final)/abs(final)
  meas tran last_out when deviation=1e-3 cross=LAST from=$&t0 to=$&tf
  let change_kick_mv = excursion*1000
  let change_settle_us = (last_out - t0)*1e6
  * A settling this close to the segment's end is not resolved by its final value.
  if change_settle_us > segments[m]*1e6 - 20
    let change_settle_us = 1000
  end
  let from = froms[m]
  let to = tos[m]
  let current_ua = amps[m]*1e6
  echo "change: range $&from to $&to current_ua $&current_ua kick_mv $&change_kick_mv settle_us $&change_settle_us"
  if change_kick_mv > kick_mv
    let kick_mv = change_kick_mv
  end
  if change_settle_us > settle_us
    let settle_us = change_settle_us
  end
  let m = m + 1
end
print kick_mv settle_us
.endc
.end
