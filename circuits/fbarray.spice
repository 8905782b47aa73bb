* Feedback resistor array, eight ranges of 100k rhigh units with their Cf
.subckt fbarray IIN RE0 RE1 RE2 RE3 RE4 RE5 RE6 RE7 VSS

* Every range uses the same 2 um x 141 um unit (99.96 kOhm at tt, 27 C, with
* contacts), so sheet shift and the mismatch mean cancel in every ratio.
* No range has fewer than four units, so that each stays within 0.15 % sigma
* of the 1 MOhm range on which the gain is calibrated.
* Each Cf has its top plate on IIN, so the summing node sees no bottom-plate
* parasitic. Plates are square and at most 70 um a side.

* 10k, range 0
XR0_1 IIN RE0 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR0_2 IIN RE0 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR0_3 IIN RE0 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR0_4 IIN RE0 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR0_5 IIN RE0 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR0_6 IIN RE0 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR0_7 IIN RE0 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR0_8 IIN RE0 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR0_9 IIN RE0 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR0_10 IIN RE0 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XC0_1 IIN RE0 cap_cmim w=69.85u l=69.85u $ 44 pF in six plates
XC0_2 IIN RE0 cap_cmim w=69.85u l=69.85u $ 44 pF in six plates
XC0_3 IIN RE0 cap_cmim w=69.85u l=69.85u $ 44 pF in six plates
XC0_4 IIN RE0 cap_cmim w=69.85u l=69.85u $ 44 pF in six plates
XC0_5 IIN RE0 cap_cmim w=69.85u l=69.85u $ 44 pF in six plates
XC0_6 IIN RE0 cap_cmim w=69.85u l=69.85u $ 44 pF in six plates

* 50k, range 1, four strings of two
XR1_1 IIN R1_1 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR1_2 R1_1 RE1 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR1_3 IIN R1_2 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR1_4 R1_2 RE1 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR1_5 IIN R1_3 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR1_6 R1_3 RE1 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR1_7 IIN R1_4 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR1_8 R1_4 RE1 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XC1_1 IIN RE1 cap_cmim w=66.6u l=66.6u $ 20 pF in three plates
XC1_2 IIN RE1 cap_cmim w=66.6u l=66.6u $ 20 pF in three plates
XC1_3 IIN RE1 cap_cmim w=66.6u l=66.6u $ 20 pF in three plates

* 100k, range 2, two strings of two
XR2_1 IIN R2_A VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR2_2 R2_A RE2 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR2_3 IIN R2_B VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR2_4 R2_B RE2 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XC2_1 IIN RE2 cap_cmim w=68.25u l=68.25u $ 14 pF in two plates
XC2_2 IIN RE2 cap_cmim w=68.25u l=68.25u $ 14 pF in two plates

* 200k, range 3, two strings of four
XR3_1 IIN R3_A1 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR3_2 R3_A1 R3_A2 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR3_3 R3_A2 R3_A3 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR3_4 R3_A3 RE3 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR3_5 IIN R3_B1 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR3_6 R3_B1 R3_B2 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR3_7 R3_B2 R3_B3 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR3_8 R3_B3 RE3 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XC3_1 IIN RE3 cap_cmim w=57.7u l=57.7u $ 10 pF in two plates
XC3_2 IIN RE3 cap_cmim w=57.7u l=57.7u $ 10 pF in two plates

* 400k, range 4
XR4_1 IIN R4_1 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR4_2 R4_1 R4_2 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR4_3 R4_2 R4_3 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR4_4 R4_3 RE4 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XC4_1 IIN RE4 cap_cmim w=69.25u l=69.25u $ 7.2 pF

* 600k, range 5
XR5_1 IIN R5_1 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR5_2 R5_1 R5_2 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR5_3 R5_2 R5_3 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR5_4 R5_3 R5_4 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR5_5 R5_4 R5_5 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR5_6 R5_5 RE5 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XC5_1 IIN RE5 cap_cmim w=62.65u l=62.65u $ 5.9 pF

* 800k, range 6
XR6_1 IIN R6_1 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR6_2 R6_1 R6_2 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR6_3 R6_2 R6_3 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR6_4 R6_3 R6_4 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR6_5 R6_4 R6_5 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR6_6 R6_5 R6_6 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR6_7 R6_6 R6_7 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR6_8 R6_7 RE6 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XC6_1 IIN RE6 cap_cmim w=58.25u l=58.25u $ 5.1 pF

* 1M, range 7
XR7_1 IIN R7_1 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR7_2 R7_1 R7_2 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR7_3 R7_2 R7_3 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR7_4 R7_3 R7_4 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR7_5 R7_4 R7_5 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR7_6 R7_5 R7_6 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR7_7 R7_6 R7_7 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR7_8 R7_7 R7_8 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR7_9 R7_8 R7_9 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XR7_10 R7_9 RE7 VSS rhigh w=2u l=141u b=0 m=1 $ unit
XC7_1 IIN RE7 cap_cmim w=55.3u l=55.3u $ 4.6 pF

.ends fbarray
