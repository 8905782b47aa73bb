* Calibration comparator, OUT of the op-amp against VREF, down to 1.2 V logic
.subckt lsdown VDDA VDDD VSS INP INN VBN EN EN_B OUT

* Input pair and mirror load, large gates for a low offset
XM1 MIRROR INP TAIL VSS sg13_hv_nmos w=32u l=2u ng=4 $ 1.5 mV sigma by the kit's mismatch parameters
XM2 GAIN INN TAIL VSS sg13_hv_nmos w=32u l=2u ng=4 $ matched to XM1
XM3 MIRROR MIRROR VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 $ small, its pole sets the delay
XM4 GAIN MIRROR VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 $ matched to XM3

* Tail, a copy of the VBN reference, switched at its source so VBN is never touched
XT TAIL VBN TAIL_S VSS sg13_hv_nmos w=4u l=4u ng=1 $ 5 uA, same as reference
XTS TAIL_S EN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ 1 mV drop at 5 uA

* Second stage, OUT_HV low when INP is above INN
XM5 OUT_HV GAIN VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 $ 4x XM3, wins at balance
XL OUT_HV VBN LOAD_S VSS sg13_hv_nmos w=4u l=4u ng=1 $ 5 uA, same as reference
XLS LOAD_S EN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ 1 mV drop at 5 uA

* Disabled: both currents cut, the mirror off and OUT_HV on VDDA, so OUT is
* low. GAIN then rests about a threshold below INN through the pair, which
* keeps XM5 on at enable, so OUT does not glitch high. EN_B is not needed.
XPM MIRROR EN VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 $ holds a node with no load
XPU OUT_HV EN VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 $ holds a node with no load

* Down to VDDD. The hv PMOS takes VDDA on its gate while its source is on VDDD.
XPD OUT OUT_HV VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 $ weak at 1.08 V, buffer input only
XND OUT OUT_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ buffer input only

.ends lsdown
