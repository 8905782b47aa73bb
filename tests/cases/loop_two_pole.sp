Ideal two-pole loop behind the loop bench's Tian probe, for the margin script
* T(f) = 10000 / ((1 + jf/100 Hz) (1 + jf/1 MHz)) with unity feedback, 80 dB at DC. With
* x = f/1 MHz, |T| = 1 where x^2 (1 + x^2) = 1, so x^2 = (sqrt(5) - 1)/2 and the loop crosses
* unity at 786.15 kHz. The phase there is -atan(7861.5) - atan(0.78615) = -89.993 - 38.173
* = -128.166 degrees, so the margin is 51.83 degrees.
.param a0=10000 f1=100 f2=1meg twopi=6.283185307179586
eamp a 0 0 outl {a0}
r1 a b 1k
c1 b 0 {1/(twopi*1k*f1)}
ebuf c 0 b 0 1
r2 c outc 1k
c2 outc 0 {1/(twopi*1k*f2)}

vprobe outc outl dc 0 ac 1
iprobe 0 outc dc 0 ac 0

.control
save v(outc) v(outl) i(vprobe)
echo "range end current_a iin_offset_mv out_v" > operating.txt
set wr_singlescale
op
let offset_mv = v(outl)*1000
let out_v = v(outc)
echo "0 0 0 $&offset_mv $&out_v" >> operating.txt
ac dec 20 1 100meg
set first = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 100meg
set second = $curplot
let vx1 = {$first}.v(outc)
let ix1 = {$first}.i(vprobe)
let vx2 = {$second}.v(outc)
let ix2 = {$second}.i(vprobe)
let denom = 2*(ix1*vx2 - vx1*ix2) + vx1 + ix2
let loopgain = -1/(1 - 1/denom)
wrdata loop-0-0.txt loopgain
.endc
.end
