Ratio of the 1 MOhm to the 10 kOhm transimpedance, through force and sense gates
.include "../circuits/fbarray.spice"
.include "../circuits/rangesel.spice"

* Supplies and the summing node. IIN sits on VREF as the closed loop would hold it.
Vdda vdda 0 {vdd}
Vref vref 0 {vdd/2}
Viin iin 0 {vdd/2}

* Op-amp output stand-in, swept below VREF; the sensor current is read at IIN
Vforce out vref 0

* Range controls, 10 kOhm first
Vf0 f0 0 {vdd}
Vf0b f0b 0 0
Vf7 f7 0 0
Vf7b f7b 0 {vdd}
Vhi hi 0 {vdd}

Xarray iin re0 re1 re2 re3 re4 re5 re6 re7 0 fbarray
Xswitch vdda 0 vref out vout re0 re1 re2 re3 re4 re5 re6 re7
+ f0 0 0 0 0 0 0 f7 f0b hi hi hi hi hi hi f7b
+ f0 0 0 0 0 0 0 f7 f0b hi hi hi hi hi hi f7b rangesel
Cload vout 0 2p

.control
* Slope over each band, OUT 0.2 V and 1 V below VREF: 20 to 100 uA on 10 kOhm,
* 0.2 to 1 uA on 1 MOhm
dc vforce -0.2 -1.0 -0.8
let r10k = (v(vout)[0] - v(vout)[1]) / (i(viin)[0] - i(viin)[1])
let high = v(vdda)[0]
set high = "$&high"
set lowplot = $curplot

alter vf0 dc = 0
alter vf0b dc = $high
alter vf7 dc = $high
alter vf7b dc = 0
dc vforce -0.2 -1.0 -0.8
let r1m = (v(vout)[0] - v(vout)[1]) / (i(viin)[0] - i(viin)[1])

let error_pct = 100 * (r1m / {$lowplot}.r10k / 100 - 1)
echo "error_pct = $&error_pct"
.endc
.end
