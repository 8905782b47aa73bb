* Calibration switches around the op-amp inputs

.subckt calsw VDDA VSS IIN INN INP VREF OUT ISO PARK TIE FOL FOL_B

* Every gate that touches IIN or INN is NMOS only. An off PMOS there leaks by
* GIDL from its well into the node, and an on PMOS leaks through its well
* junction (7 pA and 3 pA at ff, 85 C with complementary gates). VREF is at
* VDDA/2, so the NMOS alone still conducts well when on, and these switches
* take no complementary control.

* isolation, IIN to the inverting input, wide enough to keep its pole above 50 MHz
XISON IIN ISO INN VSS sg13_hv_nmos w=4u l=0.5u

* park, IIN to VREF
XPARKN IIN PARK VREF VSS sg13_hv_nmos w=2u l=0.5u

* tie, inverting input to VREF
XTIEN INN TIE VREF VSS sg13_hv_nmos w=2u l=0.5u

* other half of the tie pair, always on, matches charge and leakage on INP
XDUMN INP VDDA VREF VSS sg13_hv_nmos w=2u l=0.5u

* follower switch, two gates in series with the middle parked on VREF when
* open, so the gate on INN never sees the output swing
XFOL1N OUT FOL fmid VSS sg13_hv_nmos w=4u l=0.5u
XFOL1P OUT FOL_B fmid VDDA sg13_hv_pmos w=8u l=0.5u
XFOL2N fmid FOL INN VSS sg13_hv_nmos w=8u l=0.5u
XFMIDN fmid FOL_B VREF VSS sg13_hv_nmos w=1u l=0.5u
XFMIDP fmid FOL VREF VDDA sg13_hv_pmos w=2u l=0.5u

.ends calsw
