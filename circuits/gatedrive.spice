* Force-gate drives, slew-limited on both edges, fast while FAST is high
.subckt gatedrive VDDA VSS VBN FAST FAST_B F0_B F1_B F2_B F3_B F4_B F5_B F6_B F7_B
+ G0 G1 G2 G3 G4 G5 G6 G7

* Each gate swings between the rails through a current-starved inverter. OUT
* then follows a rising gate as a source follower, and the op-amp needs only
* (dVg/dt)/(2 pi GBW) of input error instead of taking the charge of the new
* Cf at once. About 30 nA into 0.3 pF gives 0.1 V/us, 36 us for 3.6 V.
* While FAST is high (PARK, IIN parked on VREF) a gate can switch in
* nanoseconds without a kick, so calibration closes on its range at once.

* Bias, 1.25 uA from the VBN reference and a 1:42 copy into every gate
XNR VBPD VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1 $ a quarter of the 4/4 reference
XPD VBPD VBPD VDDA VDDA sg13_hv_pmos w=42u l=8u ng=42 $ 42 unit fingers of the sources
XPM VBND VBPD VDDA VDDA sg13_hv_pmos w=10u l=8u ng=10 $ 0.3 uA for the sink reference
XND VBND VBND VSS VSS sg13_hv_nmos w=10u l=8u ng=10 $ 10 unit fingers of the sinks

* Gate 0 (10k), whose own 0.22 pF in inversion sets the other gates' added plates
XPS0 P0 VBPD VDDA VDDA sg13_hv_pmos w=1u l=8u ng=1 $ 30 nA source
XPF0 P0 FAST_B VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 $ source bypass
XPW0 G0 F0_B P0 VDDA sg13_hv_pmos w=2u l=0.45u ng=1 $ switch
XNW0 G0 F0_B N0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ switch
XNS0 N0 VBND VSS VSS sg13_hv_nmos w=1u l=8u ng=1 $ 30 nA sink
XNF0 N0 FAST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ sink bypass
XC0 G0 VSS cap_cmim w=7.3u l=7.3u $ 0.08 pF, to 0.3 pF with the gate

* Gates 1 to 7, each topped up to about 0.3 pF in inversion
XPS1 P1 VBPD VDDA VDDA sg13_hv_pmos w=1u l=8u ng=1
XPF1 P1 FAST_B VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XPW1 G1 F1_B P1 VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XNW1 G1 F1_B N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNS1 N1 VBND VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XNF1 N1 FAST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC1 G1 VSS cap_cmim w=13u l=13u $ 0.25 pF beside the 20 um gate

XPS2 P2 VBPD VDDA VDDA sg13_hv_pmos w=1u l=8u ng=1
XPF2 P2 FAST_B VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XPW2 G2 F2_B P2 VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XNW2 G2 F2_B N2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNS2 N2 VBND VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XNF2 N2 FAST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC2 G2 VSS cap_cmim w=13.6u l=13.6u $ 0.28 pF beside the 10 um gate

XPS3 P3 VBPD VDDA VDDA sg13_hv_pmos w=1u l=8u ng=1
XPF3 P3 FAST_B VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XPW3 G3 F3_B P3 VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XNW3 G3 F3_B N3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNS3 N3 VBND VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XNF3 N3 FAST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC3 G3 VSS cap_cmim w=14u l=14u $ 0.29 pF beside the 5 um gate

XPS4 P4 VBPD VDDA VDDA sg13_hv_pmos w=1u l=8u ng=1
XPF4 P4 FAST_B VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XPW4 G4 F4_B P4 VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XNW4 G4 F4_B N4 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNS4 N4 VBND VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XNF4 N4 FAST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC4 G4 VSS cap_cmim w=14u l=14u $ 0.29 pF beside the 2.5 um gate

XPS5 P5 VBPD VDDA VDDA sg13_hv_pmos w=1u l=8u ng=1
XPF5 P5 FAST_B VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XPW5 G5 F5_B P5 VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XNW5 G5 F5_B N5 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNS5 N5 VBND VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XNF5 N5 FAST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC5 G5 VSS cap_cmim w=14u l=14u $ 0.29 pF beside the 2 um gate

XPS6 P6 VBPD VDDA VDDA sg13_hv_pmos w=1u l=8u ng=1
XPF6 P6 FAST_B VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XPW6 G6 F6_B P6 VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XNW6 G6 F6_B N6 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNS6 N6 VBND VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XNF6 N6 FAST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC6 G6 VSS cap_cmim w=14u l=14u $ 0.29 pF beside the 2 um gate

XPS7 P7 VBPD VDDA VDDA sg13_hv_pmos w=1u l=8u ng=1
XPF7 P7 FAST_B VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XPW7 G7 F7_B P7 VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XNW7 G7 F7_B N7 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNS7 N7 VBND VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XNF7 N7 FAST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC7 G7 VSS cap_cmim w=14u l=14u $ 0.29 pF beside the 2 um gate

.ends gatedrive
