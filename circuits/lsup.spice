* Level shifter, 1.2 V logic to VDDA, both polarities
.subckt lsup VDDA VDDD VSS IN OUT OUT_B

* Input complement on VDDD
XPI IN_B IN VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 $ weak hv PMOS at 1.08 V
XNI IN_B IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ small gate load

* Cross-coupled latch. The pull-downs see only VDDD on their gates, so the
* long PMOS are made weak enough to be overpowered at ss, 1.08 V, -20 C.
XN1 HIGH_B IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ beats XP1 at 1.08 V
XN2 HIGH IN_B VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ beats XP2 at 1.08 V
XP1 HIGH_B HIGH VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 $ weak keeper
XP2 HIGH HIGH_B VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 $ weak keeper

* Output inverters, for the 100 um force gate (0.22 pF)
XPO OUT HIGH_B VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=2 $ 0.3 pF in 4 ns
XNO OUT HIGH_B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 $ 0.3 pF in 4 ns
XPB OUT_B HIGH VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=2 $ 0.3 pF in 4 ns
XNB OUT_B HIGH VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 $ 0.3 pF in 4 ns

.ends lsup
