* Range switches, a force and a sense gate for each feedback resistor
.subckt rangesel VDDA VSS VREF OUT VOUT RE0 RE1 RE2 RE3 RE4 RE5 RE6 RE7
+ F0 F1 F2 F3 F4 F5 F6 F7 F0_B F1_B F2_B F3_B F4_B F5_B F6_B F7_B
+ S0 S1 S2 S3 S4 S5 S6 S7 S0_B S1_B S2_B S3_B S4_B S5_B S6_B S7_B

* The gates are NMOS only. OUT and VOUT never rise much above VREF, where an
* hv PMOS with its well on VDDA adds little conductance, and an off PMOS leaks
* 0.35 pA/um into its resistor end at 85 C by GIDL. The complementary
* controls, VDDA and VREF are therefore left unconnected here.
* Every resistor end is the inner drain of an even finger count, to keep its
* junction small.

* Force gates, Ron at most 1% of Rf and 100 Ohm on 10k, sized at ff, 3.0 V,
* 85 C, the worst crossing, with OUT anywhere from 0.1 V to VREF
XF0 RE0 F0 OUT VSS sg13_hv_nmos w=100u l=0.45u ng=10 $ 51 Ohm worst, limit 65 Ohm (1% at ff)
XF1 RE1 F1 OUT VSS sg13_hv_nmos w=20u l=0.45u ng=2 $ under 80% of 1% of Rf
XF2 RE2 F2 OUT VSS sg13_hv_nmos w=10u l=0.45u ng=2 $ under 80% of 1% of Rf
XF3 RE3 F3 OUT VSS sg13_hv_nmos w=5u l=0.45u ng=2 $ under 80% of 1% of Rf
XF4 RE4 F4 OUT VSS sg13_hv_nmos w=2.5u l=0.45u ng=2 $ under 80% of 1% of Rf
XF5 RE5 F5 OUT VSS sg13_hv_nmos w=2u l=0.45u ng=2 $ smallest used
XF6 RE6 F6 OUT VSS sg13_hv_nmos w=2u l=0.45u ng=2 $ smallest used
XF7 RE7 F7 OUT VSS sg13_hv_nmos w=2u l=0.45u ng=2 $ smallest used

* Sense gates, no current, 2 pF load
XS0 RE0 S0 VOUT VSS sg13_hv_nmos w=2u l=0.45u ng=2 $ 5 ns into 2 pF
XS1 RE1 S1 VOUT VSS sg13_hv_nmos w=2u l=0.45u ng=2 $ 5 ns into 2 pF
XS2 RE2 S2 VOUT VSS sg13_hv_nmos w=2u l=0.45u ng=2 $ 5 ns into 2 pF
XS3 RE3 S3 VOUT VSS sg13_hv_nmos w=2u l=0.45u ng=2 $ 5 ns into 2 pF
XS4 RE4 S4 VOUT VSS sg13_hv_nmos w=2u l=0.45u ng=2 $ 5 ns into 2 pF
XS5 RE5 S5 VOUT VSS sg13_hv_nmos w=2u l=0.45u ng=2 $ 5 ns into 2 pF
XS6 RE6 S6 VOUT VSS sg13_hv_nmos w=2u l=0.45u ng=2 $ 5 ns into 2 pF
XS7 RE7 S7 VOUT VSS sg13_hv_nmos w=2u l=0.45u ng=2 $ 5 ns into 2 pF

.ends rangesel
