* Op-amp core with trim DAC and calibration switches

.include "opamp.spice"
.include "trimdac.spice"
.include "calsw.spice"

.subckt core VDDA VSS IIN VREF OUT VBP VBPC T5 T4 T3 T2 T1 T0 T5_B T4_B T3_B T2_B T1_B T0_B
+ CALH CALH_B ISO PARK TIE FOL FOL_B

XAMP VDDA VSS INP INN OUT D1 D2 VBP VBPC opamp
XTRIM VDDA VSS D1 D2 VBP VBPC T5 T4 T3 T2 T1 T0 T5_B T4_B T3_B T2_B T1_B T0_B CALH CALH_B trimdac
XSW VDDA VSS IIN INN INP VREF OUT ISO PARK TIE FOL FOL_B calsw

.ends core
