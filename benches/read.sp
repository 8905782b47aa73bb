Reading after calibration on all eight ranges, at the ends of each range's band
.include ../circuits/tia.spice
.include pins.inc
.include ctrl.inc
.param vdd=3.3 vddd=1.2
* KLU runs this transient about a fifth faster than Sparse, with the same results
.options klu

* The host's sequence: calibrate with RANGE at 111, then walk up the current, stepping one range down at
* each band edge and waiting 100 us for the change before reading.
vrst rst_src 0 pwl(0 0 20u 0 20.005u {vddd})
vr2 r2_src 0 pwl(0 0 10u {vddd} 720u {vddd} 720.005u 0)
vr1 r1_src 0 pwl(0 0 10u {vddd} 400u {vddd} 400.005u 0 720u 0 720.005u {vddd} 1000u {vddd} 1000.005u 0)
vr0 r0_src 0 pwl(0 0 10u {vddd} 240u {vddd} 240.005u 0 400u 0 400.005u {vddd} 560u {vddd} 560.005u 0
+ 720u 0 720.005u {vddd} 860u {vddd} 860.005u 0 1000u 0 1000.005u {vddd} 1140u {vddd} 1140.005u 0)
vgc gc_src 0 dc 0
isens 0 iin pwl(0 0 120u 0 121u 0.1u 180u 0.1u 181u 1u 340u 1u 341u 1.25u 500u 1.25u 501u 1.6667u
+ 660u 1.6667u 661u 2.5u 820u 2.5u 821u 5u 960u 5u 961u 10u 1100u 10u 1101u 20u 1240u 20u 1241u 100u)

* Each range's resistance at this corner, 0.1 V across it with its sensor end at VREF
vrx iinx 0 dc {vdd/2}
xfbx iinx rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 0 fbarray
vrx0 rx0 0 dc {vdd/2-0.1}
vrx1 rx1 0 dc {vdd/2-0.1}
vrx2 rx2 0 dc {vdd/2-0.1}
vrx3 rx3 0 dc {vdd/2-0.1}
vrx4 rx4 0 dc {vdd/2-0.1}
vrx5 rx5 0 dc {vdd/2-0.1}
vrx6 rx6 0 dc {vdd/2-0.1}
vrx7 rx7 0 dc {vdd/2-0.1}

* Off-state leakage of the range gates: ends at VREF, OUT and VOUT 1.4 V below it, every gate open
vlx lx 0 dc {vdd/2}
vox ox 0 dc {max(vdd/2-1.4, 0.1)}
xselx vdda 0 lx ox ox lx0 lx1 lx2 lx3 lx4 lx5 lx6 lx7 0 0 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda vdda vdda
+ 0 0 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda vdda vdda rangesel
vlx0 lx0 0 dc {vdd/2}
vlx1 lx1 0 dc {vdd/2}
vlx2 lx2 0 dc {vdd/2}
vlx3 lx3 0 dc {vdd/2}
vlx4 lx4 0 dc {vdd/2}
vlx5 lx5 0 dc {vdd/2}
vlx6 lx6 0 dc {vdd/2}
vlx7 lx7 0 dc {vdd/2}

.control
save v(iin) v(vref) v(vout) v(cal_done) i(vrx0) i(vrx1) i(vrx2) i(vrx3) i(vrx4) i(vrx5) i(vrx6) i(vrx7)
+ i(vlx0) i(vlx1) i(vlx2) i(vlx3) i(vlx4) i(vlx5) i(vlx6) i(vlx7)
* ngspice drops trtol to 1 wherever an XSPICE device sits, here the bridges and the logic, which
* takes 60 % more time steps for the same figures; ngspice's own default of 7 is restored
set xtrtol=7
tran 100n 1280u

let rk = vector(8)
let k = 0
foreach source vrx0 vrx1 vrx2 vrx3 vrx4 vrx5 vrx6 vrx7
  meas tran current find i($source) at=110u
  let rk[k] = 0.1/current
  let k = k + 1
end
let leak = 0
foreach source vlx0 vlx1 vlx2 vlx3 vlx4 vlx5 vlx6 vlx7
  meas tran current find i($source) at=110u
  let leak = leak + current
end
let leak_pa = abs(leak)*1e12
print leak_pa

* segments: start time, range, current and length, each range change given 100 us
compose tstart values 120u 180u 240u 340u 400u 500u 560u 660u 720u 820u 860u 960u 1000u 1100u 1140u 1240u
compose ranges values 7 7 6 6 5 5 4 4 3 3 2 2 1 1 0 0
compose amps values 0.1u 1u 1u 1.25u 1.25u 1.6667u 1.6667u 2.5u 2.5u 5u 5u 10u 10u 20u 20u 100u
compose lengths values 60u 60u 100u 60u 100u 60u 100u 60u 100u 40u 100u 40u 100u 40u 100u 40u
let drops = v(vref) - v(vout)
let swings = abs(v(iin) - v(vref))
let worst_pct = 0
let m = 0
while m < 16
  let t2 = tstart[m] + lengths[m]
  let t1 = t2 - 2u
  let t0 = tstart[m]
  meas tran drop avg drops from=$&t1 to=$&t2
  meas tran swing max swings from=$&t0 to=$&t2
  let r = ranges[m]
  let error_pct = (drop/(amps[m]*rk[r]) - 1)*100
  let kick_mv = swing*1000
  let current_ua = amps[m]*1e6
  echo "reading: range $&r current_ua $&current_ua error_pct $&error_pct kick_mv $&kick_mv"
  if abs(error_pct) > worst_pct
    let worst_pct = abs(error_pct)
  end
  if m = 1
    let error_1u_1m_pct = abs(error_pct)
  end
  if m = 15
    let error_100u_10k_pct = abs(error_pct)
  end
  let m = m + 1
end
print worst_pct error_1u_1m_pct error_100u_10k_pct
.endc
.end
