* Bias generator for the TIA core

.subckt bias VDDA VSS IBIAS VBP VBPC VBN VBNC

* IBIAS stack, bottom diode is the 4/4 reference for VBN
XMN0 VBN VBN VSS VSS sg13_hv_nmos w=4u l=4u
* top diode sets VBNC so the cascoded sinks see Vds equal to the reference
XMN0C IBIAS IBIAS VBN VSS sg13_hv_nmos w=4u l=4u
* VBNC is the IBIAS pin itself, passed out through a PMOS held on, because a
* resistor whose far end only meets gates upset the mismatch operating point
XPNC VBNC VSS IBIAS VDDA sg13_hv_pmos w=1u l=1u

* PMOS reference, 5 uA through a low-voltage cascode diode
XMN1 n1 VBN VSS VSS sg13_hv_nmos w=4u l=4u
XMN1C VBP VBNC n1 VSS sg13_hv_nmos w=4u l=4u
* unit current source, 5 uA at W/L 5 keeps Vsd(sat) near 0.15 V for the tail
XMP1 p1 VBP VDDA VDDA sg13_hv_pmos w=10u l=2u
XMP1C VBP VBPC p1 VDDA sg13_hv_pmos w=10u l=1u

* PMOS cascode gate, weak diode leaves the units about 0.3 V of Vsd
XMN2 n2 VBN VSS VSS sg13_hv_nmos w=4u l=4u
XMN2C VBPC VBNC n2 VSS sg13_hv_nmos w=4u l=4u
XMP2 VBPC VBPC VDDA VDDA sg13_hv_pmos w=2u l=2u

.ends bias
