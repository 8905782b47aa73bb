* Supplies, reference, bias current, sensor and load around the macro
* With ramp=1 both supplies rise from zero in 10 us, so the deck also powers the macro up.
.param ramp=1
vdda vdda 0 dc {vdd*(1-ramp)} pwl(0 {vdd*(1-ramp)} 10u {vdd})
vddd vddd 0 dc {vddd*(1-ramp)} pwl(0 {vddd*(1-ramp)} 10u {vddd})

* VREF at half the analog supply through 1 kOhm
evref vref_src 0 vdda 0 0.5
rvref vref_src vref 1k

* 5 uA into IBIAS from a reference on VDDA, ramped with the supply
ibias vdda ibias dc {5u*(1-ramp)} pwl(0 {5u*(1-ramp)} 10u 5u)
ribias ibias 0 1g

* sensor node and ADC input
.param csens=100p
csens iin 0 {csens}
cload vout 0 2p
