* IBIAS input mirror and the 1 uA gain-calibration source

.subckt gaincal VDDA VSS IBIAS FEED IIN VREF EN EN_B

* The bias block's own input diode is a 16 um2 copy away from its PMOS
* reference (2.3 % sigma in a kit mismatch run), too coarse for an absolute
* reference. IBIAS therefore lands here first, on long unit devices in strong
* inversion, and the bias block is fed from a copy.

* IBIAS diode, five 8/80 units under a cascode diode that sets every copy's Vds
XDC IBIAS IBIAS dp VSS sg13_hv_nmos w=20u l=4u
XDP1 dp dp VSS VSS sg13_hv_nmos w=8u l=80u $ 640 um2, gm/I near 3
XDP2 dp dp VSS VSS sg13_hv_nmos w=8u l=80u
XDP3 dp dp VSS VSS sg13_hv_nmos w=8u l=80u
XDP4 dp dp VSS VSS sg13_hv_nmos w=8u l=80u
XDP5 dp dp VSS VSS sg13_hv_nmos w=8u l=80u

* copy into the PMOS reference, 5 uA
XNG1 ng dp VSS VSS sg13_hv_nmos w=8u l=80u
XNG2 ng dp VSS VSS sg13_hv_nmos w=8u l=80u
XNG3 ng dp VSS VSS sg13_hv_nmos w=8u l=80u
XNG4 ng dp VSS VSS sg13_hv_nmos w=8u l=80u
XNG5 ng dp VSS VSS sg13_hv_nmos w=8u l=80u
XNGC vbpg IBIAS ng VSS sg13_hv_nmos w=20u l=4u
* As the supplies ramp, the 3200 um2 of channel forming under dp draws its
* drain share of charge from ng, which lifted ng to 5.6 V above VDDA = 1.6 V
* at ss, -20 C in simulation and stalled the transient there. 1 pF holds ng
* below 1.1 V and puts the cascode's source pole near 8 MHz.
XCNG ng VSS cap_cmim w=26u l=26u $ 1 pF

* PMOS reference, five 10/50 units in a low-voltage cascode diode
XPG1 pg vbpg VDDA VDDA sg13_hv_pmos w=10u l=50u $ 500 um2
XPG2 pg vbpg VDDA VDDA sg13_hv_pmos w=10u l=50u
XPG3 pg vbpg VDDA VDDA sg13_hv_pmos w=10u l=50u
XPG4 pg vbpg VDDA VDDA sg13_hv_pmos w=10u l=50u
XPG5 pg vbpg VDDA VDDA sg13_hv_pmos w=10u l=50u
XPGC vbpg vbpgc pg VDDA sg13_hv_pmos w=40u l=2u

* cascode gate, 1 uA into a weak diode leaves the units 0.5 V of Vsd
XNB nb dp VSS VSS sg13_hv_nmos w=8u l=80u
XNBC vbpgc IBIAS nb VSS sg13_hv_nmos w=4u l=4u
XCNB nb VSS cap_cmim w=26u l=26u $ 1 pF, for the same reason as ng
XPB vbpgc vbpgc VDDA VDDA sg13_hv_pmos w=2u l=40u

* feed of the bias block, 5 uA; the width takes out the shorter gate's extra current
XPF pf vbpg VDDA VDDA sg13_hv_pmos w=9.84u l=10u
XPFC FEED vbpgc pf VDDA sg13_hv_pmos w=40u l=2u

* Gain-calibration copy, one unit of the reference (1 uA, 0.13 % sigma).
* Off, both gates sit on VDDA, so it draws nothing.
XPC pc gate VDDA VDDA sg13_hv_pmos w=10u l=50u
XPCC mid cgate pc VDDA sg13_hv_pmos w=10u l=2u

* gate switches
XGN vbpg EN gate VSS sg13_hv_nmos w=1u l=0.5u
XGP vbpg EN_B gate VDDA sg13_hv_pmos w=1u l=0.5u
XGU gate EN VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XCN vbpgc EN cgate VSS sg13_hv_nmos w=1u l=0.5u
XCP vbpgc EN_B cgate VDDA sg13_hv_pmos w=1u l=0.5u
XCU cgate EN VDDA VDDA sg13_hv_pmos w=1u l=0.5u

* Switch into IIN, NMOS only like every gate on that node. Off, the middle
* node is parked on VREF, so the switch holds no voltage and leaks nothing.
XSW mid EN IIN VSS sg13_hv_nmos w=1u l=0.5u
XPK mid EN_B VREF VSS sg13_hv_nmos w=1u l=0.5u

.ends gaincal
