* Offset trim DAC, 6-bit offset-binary, steering into the first-stage load

.subckt trimdac VDDA VSS D1 D2 VBP VBPC T5 T4 T3 T2 T1 T0 T5_B T4_B T3_B T2_B T1_B T0_B CALH CALH_B

* reference, a fifth of a bias unit (1 uA)
XMR ref1 VBP VDDA VDDA sg13_hv_pmos w=2u l=2u
XMRC nref VBPC ref1 VDDA sg13_hv_pmos w=2u l=1u

* NMOS turn-around, 1:1
XNA nref nref VSS VSS sg13_hv_nmos w=4u l=8u
XNB bank nref VSS VSS sg13_hv_nmos w=4u l=8u

* Bank diode, 132 units in parallel set the unit current near 7.6 nA, since the
* degenerated pair refers each unit through about twice the resistance of a plain
* pair. It takes the full 1 uA because its current must slew the unit gates after
* power-up, and with less the bank node is still settling at the first decision.
XPB bank bank VDDA VDDA sg13_hv_pmos w=158.4u l=48u ng=132

* binary sources, 1.2u/48u units in moderate inversion (gm/I near 11) keep sigma(I) near 0.7 %
XU5 u5 bank VDDA VDDA sg13_hv_pmos w=38.4u l=48u ng=32
XU4 u4 bank VDDA VDDA sg13_hv_pmos w=19.2u l=48u ng=16
XU3 u3 bank VDDA VDDA sg13_hv_pmos w=9.6u l=48u ng=8
XU2 u2 bank VDDA VDDA sg13_hv_pmos w=4.8u l=48u ng=4
XU1 u1 bank VDDA VDDA sg13_hv_pmos w=2.4u l=48u ng=2
XU0 u0 bank VDDA VDDA sg13_hv_pmos w=1.2u l=48u ng=1

* steering, a set bit sends its current to D2 and lowers the offset
XS5H D2 T5_B u5 VDDA sg13_hv_pmos w=1u l=0.5u
XS5L D1 T5 u5 VDDA sg13_hv_pmos w=1u l=0.5u
XS4H D2 T4_B u4 VDDA sg13_hv_pmos w=1u l=0.5u
XS4L D1 T4 u4 VDDA sg13_hv_pmos w=1u l=0.5u
XS3H D2 T3_B u3 VDDA sg13_hv_pmos w=1u l=0.5u
XS3L D1 T3 u3 VDDA sg13_hv_pmos w=1u l=0.5u
XS2H D2 T2_B u2 VDDA sg13_hv_pmos w=1u l=0.5u
XS2L D1 T2 u2 VDDA sg13_hv_pmos w=1u l=0.5u
XS1H D2 T1_B u1 VDDA sg13_hv_pmos w=1u l=0.5u
XS1L D1 T1 u1 VDDA sg13_hv_pmos w=1u l=0.5u
XS0H D2 T0_B u0 VDDA sg13_hv_pmos w=1u l=0.5u
XS0L D1 T0 u0 VDDA sg13_hv_pmos w=1u l=0.5u

* fixed unit on D1 centres code 32 on zero
XUF uf bank VDDA VDDA sg13_hv_pmos w=1.2u l=48u ng=1
XSF D1 VSS uf VDDA sg13_hv_pmos w=1u l=0.5u

* half-step element, one unit on D1 while CALH is high, else dumped to VSS
XUH uh bank VDDA VDDA sg13_hv_pmos w=1.2u l=48u ng=1
XSHH D1 CALH_B uh VDDA sg13_hv_pmos w=1u l=0.5u
XSHL VSS CALH uh VDDA sg13_hv_pmos w=1u l=0.5u

.ends trimdac
