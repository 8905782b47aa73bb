Input offset of the core alone, follower state, trim at mid-code
.include ../circuits/bias.spice
.include ../circuits/fbarray.spice
.include ../circuits/rangesel.spice
.include ../circuits/lsdown.spice
.param vdd=3.3 vddd=1.2

* supplies, VREF at half supply through 1 kOhm, 5 uA into IBIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
evref vref_src 0 vdda 0 0.5
rvref vref_src vref 1k
ibias vdda ibias dc 5u
ribias ibias 0 1g

xbias vdda 0 ibias vbp vbpc vbn vbnc bias

* Follower state: OUT is tied back to INN and INP sits on VREF, so OUT = VREF + Vos.
* Code 32 sets T5 alone.
vhigh high 0 {vdd}
vlow low 0 0
rt5 high t5 100
rt4 low t4 100
rt3 low t3 100
rt2 low t2 100
rt1 low t1 100
rt0 low t0 100
rt5b low t5_b 100
rt4b high t4_b 100
rt3b high t3_b 100
rt2b high t2_b 100
rt1b high t1_b 100
rt0b high t0_b 100
rcalh low calh 100
rcalhb high calh_b 100
riso low iso 100
rpark high park 100
rtie low tie 100
rfol high fol 100
rfolb low fol_b 100

xcore vdda 0 iin vref out vbp vbpc t5 t4 t3 t2 t1 t0 t5_b t4_b t3_b t2_b t1_b t0_b
+ calh calh_b iso park tie fol fol_b core

* loads as in the macro: sensor, feedback array behind open range gates, comparator, wires
csens iin 0 100p
xfb iin re0 re1 re2 re3 re4 re5 re6 re7 0 fbarray
roff low off 100
xsel vdda 0 vref out vout re0 re1 re2 re3 re4 re5 re6 re7
+ off off off off off off off off high high high high high high high high
+ off off off off off off off off high high high high high high high high rangesel
cload vout 0 2p
xlsd vdda vddd 0 out vref vbn off high cmp_a lsdown
ccmp cmp_a 0 10f
xwout out 0 cparasitic c=120f
xwiin iin 0 cparasitic c=100f
xwvref vref 0 cparasitic c=60f
xwvbp vbp 0 cparasitic c=20f
xwvbpc vbpc 0 cparasitic c=20f

* First guess: the sensor node, OUT and every resistor string on VREF. With every range gate
* open, the strings hang from IIN alone, and from nothing Newton can carry their inner nodes far
* past the rails, where the rhigh model leaves the matrix singular on some mismatch draws.
.nodeset v(iin)={vdd/2} v(out)={vdd/2} v(vout)={vdd/2}
.nodeset v(re0)={vdd/2} v(re1)={vdd/2} v(re2)={vdd/2} v(re3)={vdd/2} v(re4)={vdd/2} v(re5)={vdd/2}
+ v(re6)={vdd/2} v(re7)={vdd/2} v(xfb.r1_1)={vdd/2} v(xfb.r1_2)={vdd/2} v(xfb.r1_3)={vdd/2}
+ v(xfb.r1_4)={vdd/2} v(xfb.r2_a)={vdd/2} v(xfb.r2_b)={vdd/2} v(xfb.r3_a1)={vdd/2} v(xfb.r3_a2)={vdd/2}
+ v(xfb.r3_a3)={vdd/2} v(xfb.r3_b1)={vdd/2} v(xfb.r3_b2)={vdd/2} v(xfb.r3_b3)={vdd/2}
+ v(xfb.r4_1)={vdd/2} v(xfb.r4_2)={vdd/2} v(xfb.r4_3)={vdd/2} v(xfb.r5_1)={vdd/2} v(xfb.r5_2)={vdd/2}
+ v(xfb.r5_3)={vdd/2} v(xfb.r5_4)={vdd/2} v(xfb.r5_5)={vdd/2} v(xfb.r6_1)={vdd/2} v(xfb.r6_2)={vdd/2}
+ v(xfb.r6_3)={vdd/2} v(xfb.r6_4)={vdd/2} v(xfb.r6_5)={vdd/2} v(xfb.r6_6)={vdd/2} v(xfb.r6_7)={vdd/2}
+ v(xfb.r7_1)={vdd/2} v(xfb.r7_2)={vdd/2} v(xfb.r7_3)={vdd/2} v(xfb.r7_4)={vdd/2} v(xfb.r7_5)={vdd/2}
+ v(xfb.r7_6)={vdd/2} v(xfb.r7_7)={vdd/2} v(xfb.r7_8)={vdd/2} v(xfb.r7_9)={vdd/2}

.control
save v(out) v(vref)
tran 1u 20u
let vdiff = v(out) - v(vref)
meas tran vos avg vdiff from=15u to=20u
let vos_mv = vos*1000
print vos_mv
.endc
.end
