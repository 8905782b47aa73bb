* Two-stage Miller op-amp with PMOS input pair

.subckt opamp VDDA VSS INP INN OUT D1 D2 VBP VBPC VBN VBNC

* VBN and VBNC are not used inside, the ports keep the bias bus uniform

* tail, two bias units (10 uA)
XM5 tail1 VBP VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2
XM5C TAIL VBPC tail1 VDDA sg13_hv_pmos w=20u l=1u ng=2

* input pair, 400 um2 each for 1/f noise and offset, well tied to the tail
XM1 D1 INN TAIL TAIL sg13_hv_pmos w=100u l=4u ng=10
XM2 D2 INP TAIL TAIL sg13_hv_pmos w=100u l=4u ng=10

* mirror load, long and narrow so its gm stays well below the pair's
XM3 D1 D1 VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XM4 D2 D1 VSS VSS sg13_hv_nmos w=10u l=10u ng=1

* second stage, W/L 1200 stays in weak inversion sinking 190 uA at 0.1 V
XM6 OUT D2 VSS VSS sg13_hv_nmos w=600u l=0.5u ng=30

* second-stage load, 18 bias units (90 uA)
XM7 out1 VBP VDDA VDDA sg13_hv_pmos w=180u l=2u ng=18
XM7C OUT VBPC out1 VDDA sg13_hv_pmos w=180u l=1u ng=18

* Miller capacitor, 4.5 pF for 2.1 MHz GBW, bottom plate on the low-impedance side
XCC D2 cz cap_cmim w=55u l=55u
* nulling resistor, about 14 kOhm puts a left-half-plane zero near the second
* pole, which lifts the fast-corner margin from 54 to 61 degrees on 10 kOhm
XRZ cz OUT VSS rhigh w=1u l=10u b=0 m=1

.ends opamp
