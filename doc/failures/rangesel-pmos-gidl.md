# rangesel: complementary gates leak by PMOS GIDL

**Seen in.** A DC operating point of one off transmission gate (sg13_hv_nmos and sg13_hv_pmos, 10 um each, L = 0.45 um) at ff, 3.6 V, 85 C, with the resistor end at VREF = 1.8 V and the other side at 0.4 V.

**Failure.** The gate pushed 3.5 pA into the resistor end, almost all of it from the PMOS (the NMOS alone gave 0.06 pA), and nearly independent of the voltage on the other side. A force gate sized for 100 Ohm on the 10 kOhm range (about 60 um of each device) would have leaked about 20 pA on its own, beyond the 15 pA share of the 30 pA leakage budget.

**Cause.** The off PMOS has its gate on VDDA and its well on VDDA, with its drain at VREF, so 1.8 V across the gate-drain overlap drives gate-induced drain leakage from the well into the drain. It scales with width, not with junction area, so finger count does not help, and a T-gate with a parked middle node keeps the same inner PMOS on the resistor end.

**Fix.** The force and sense gates are NMOS only. Because OUT and VOUT stay at or below VREF, the PMOS added little: at ss, 3.0 V, -20 C the pair of 10 um devices gave 427 Ohm at 1.5 V against 473 Ohm for the NMOS alone. The 10 kOhm force gate became a 100 um NMOS (75 Ohm worst, at ss, 3.0 V, 85 C), and all unselected gates together now take 0.43 pA from the resistor ends at ff, 3.6 V, 85 C with OUT 1.4 V below VREF.
