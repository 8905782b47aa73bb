* Two-stage Miller op-amp with PMOS input pair

.subckt opamp VDDA VSS INP INN OUT D1 D2 VBP VBPC

* tail, two bias units (10 uA)
XM5 tail1 VBP VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2
XM5C TAIL VBPC tail1 VDDA sg13_hv_pmos w=20u l=1u ng=2

* input pair, 400 um2 each for 1/f noise and offset, well tied to the tail
XM1 D1 INN source1 TAIL sg13_hv_pmos w=100u l=4u ng=10
XM2 D2 INP source2 TAIL sg13_hv_pmos w=100u l=4u ng=10

* Source degeneration keeps the trim step flat over temperature. The DAC current
* at D1/D2 reaches the input through 1/gm + (1 + gmb/gm) Rs, where 1/gm rises with
* temperature and rhigh falls, and about 11 kOhm balances the two from -20 to 85 C.
* 800 um2 a side holds the offset from their mismatch near 0.2 mV sigma.
XRS1 TAIL source1 VSS rhigh w=10u l=80u b=0 m=1
XRS2 TAIL source2 VSS rhigh w=10u l=80u b=0 m=1

* mirror load, W/L of 1 holds D1 near D2 for gain at the fast corner,
* 256 um2 because its 1/f noise is referred through the degenerated pair
XM3 D1 D1 VSS VSS sg13_hv_nmos w=16u l=16u ng=1
XM4 D2 D1 VSS VSS sg13_hv_nmos w=16u l=16u ng=1

* second stage, W/L 1200 stays in weak inversion sinking 190 uA at 0.1 V
XM6 OUT D2 VSS VSS sg13_hv_nmos w=600u l=0.5u ng=30

* second-stage load, 18 bias units (90 uA)
XM7 out1 VBP VDDA VDDA sg13_hv_pmos w=180u l=2u ng=18
XM7C OUT VBPC out1 VDDA sg13_hv_pmos w=180u l=1u ng=18

* Miller capacitor, 2.0 pF for 2.2 MHz GBW with the pair's Gm near 30 uS
XCC D2 cz cap_cmim w=37u l=37u
* nulling resistor, about 39 kOhm puts a left-half-plane zero near 2 MHz,
* which holds the fast-corner margin at 60 degrees on 10 kOhm
XRZ cz OUT VSS rhigh w=1u l=28u b=0 m=1

.ends opamp
