* Auto-ranging TIA, analog top

* The loop is broken open at the op-amp output in tia_open, so that the loop bench can put a probe between OUTC
* (the core's output) and OUTL (the force gates and the comparator). tia joins the two by port mapping alone.
.subckt tia_open VDDA VDDD VSS IIN VREF IBIAS VOUT OUTC OUTL CMP ISO PARK TIE FOL CMP_EN CAL_HALF
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0
+ SENSE7 SENSE6 SENSE5 SENSE4 SENSE3 SENSE2 SENSE1 SENSE0 GCAL

* IBIAS input mirror and gain-calibration source, bias and op-amp core
xgcal VDDA VSS IBIAS feed IIN VREF gch gch_b gaincal
xbias VDDA VSS feed vbp vbpc vbn vbnc bias
xcore VDDA VSS IIN VREF OUTC vbp vbpc t5 t4 t3 t2 t1 t0 t5_b t4_b t3_b t2_b t1_b t0_b
+ calh calh_b isoh parkh tieh folh folh_b core

* feedback resistors and range gates
xfb IIN re0 re1 re2 re3 re4 re5 re6 re7 VSS fbarray
xsel VDDA VSS VREF OUTL VOUT re0 re1 re2 re3 re4 re5 re6 re7
+ g0 g1 g2 g3 g4 g5 g6 g7 f0_b f1_b f2_b f3_b f4_b f5_b f6_b f7_b
+ s0 s1 s2 s3 s4 s5 s6 s7 s0_b s1_b s2_b s3_b s4_b s5_b s6_b s7_b rangesel

* slew-limited force-gate drives, fast while IIN is parked
xdrv VDDA VSS vbn parkh parkh_b f0_b f1_b f2_b f3_b f4_b f5_b f6_b f7_b g0 g1 g2 g3 g4 g5 g6 g7 gatedrive

* comparator back to the logic
xlsd VDDA VDDD VSS OUTL VREF vbn cmpe cmpe_b cmp_a lsdown
xbcmp CMP cmp_a VDDD VSS sg13g2_buf_2

* control buffers and up-shifters
xbiso iso_l ISO VDDD VSS sg13g2_buf_2
xliso VDDA VDDD VSS iso_l isoh isoh_b lsup
xbpark park_l PARK VDDD VSS sg13g2_buf_2
xlpark VDDA VDDD VSS park_l parkh parkh_b lsup
xbtie tie_l TIE VDDD VSS sg13g2_buf_2
xltie VDDA VDDD VSS tie_l tieh tieh_b lsup
xbfol fol_l FOL VDDD VSS sg13g2_buf_2
xlfol VDDA VDDD VSS fol_l folh folh_b lsup
xbcmpe cmpe_l CMP_EN VDDD VSS sg13g2_buf_2
xlcmpe VDDA VDDD VSS cmpe_l cmpe cmpe_b lsup
xbcalh calh_l CAL_HALF VDDD VSS sg13g2_buf_2
xlcalh VDDA VDDD VSS calh_l calh calh_b lsup
xbgc gc_l GCAL VDDD VSS sg13g2_buf_2
xlgc VDDA VDDD VSS gc_l gch gch_b lsup

xbt5 t5_l TRIM5 VDDD VSS sg13g2_buf_2
xlt5 VDDA VDDD VSS t5_l t5 t5_b lsup
xbt4 t4_l TRIM4 VDDD VSS sg13g2_buf_2
xlt4 VDDA VDDD VSS t4_l t4 t4_b lsup
xbt3 t3_l TRIM3 VDDD VSS sg13g2_buf_2
xlt3 VDDA VDDD VSS t3_l t3 t3_b lsup
xbt2 t2_l TRIM2 VDDD VSS sg13g2_buf_2
xlt2 VDDA VDDD VSS t2_l t2 t2_b lsup
xbt1 t1_l TRIM1 VDDD VSS sg13g2_buf_2
xlt1 VDDA VDDD VSS t1_l t1 t1_b lsup
xbt0 t0_l TRIM0 VDDD VSS sg13g2_buf_2
xlt0 VDDA VDDD VSS t0_l t0 t0_b lsup

xbf0 f0_l FORCE0 VDDD VSS sg13g2_buf_2
xlf0 VDDA VDDD VSS f0_l f0 f0_b lsup
xbf1 f1_l FORCE1 VDDD VSS sg13g2_buf_2
xlf1 VDDA VDDD VSS f1_l f1 f1_b lsup
xbf2 f2_l FORCE2 VDDD VSS sg13g2_buf_2
xlf2 VDDA VDDD VSS f2_l f2 f2_b lsup
xbf3 f3_l FORCE3 VDDD VSS sg13g2_buf_2
xlf3 VDDA VDDD VSS f3_l f3 f3_b lsup
xbf4 f4_l FORCE4 VDDD VSS sg13g2_buf_2
xlf4 VDDA VDDD VSS f4_l f4 f4_b lsup
xbf5 f5_l FORCE5 VDDD VSS sg13g2_buf_2
xlf5 VDDA VDDD VSS f5_l f5 f5_b lsup
xbf6 f6_l FORCE6 VDDD VSS sg13g2_buf_2
xlf6 VDDA VDDD VSS f6_l f6 f6_b lsup
xbf7 f7_l FORCE7 VDDD VSS sg13g2_buf_2
xlf7 VDDA VDDD VSS f7_l f7 f7_b lsup

xbs0 s0_l SENSE0 VDDD VSS sg13g2_buf_2
xls0 VDDA VDDD VSS s0_l s0 s0_b lsup
xbs1 s1_l SENSE1 VDDD VSS sg13g2_buf_2
xls1 VDDA VDDD VSS s1_l s1 s1_b lsup
xbs2 s2_l SENSE2 VDDD VSS sg13g2_buf_2
xls2 VDDA VDDD VSS s2_l s2 s2_b lsup
xbs3 s3_l SENSE3 VDDD VSS sg13g2_buf_2
xls3 VDDA VDDD VSS s3_l s3 s3_b lsup
xbs4 s4_l SENSE4 VDDD VSS sg13g2_buf_2
xls4 VDDA VDDD VSS s4_l s4 s4_b lsup
xbs5 s5_l SENSE5 VDDD VSS sg13g2_buf_2
xls5 VDDA VDDD VSS s5_l s5 s5_b lsup
xbs6 s6_l SENSE6 VDDD VSS sg13g2_buf_2
xls6 VDDA VDDD VSS s6_l s6 s6_b lsup
xbs7 s7_l SENSE7 VDDD VSS sg13g2_buf_2
xls7 VDDA VDDD VSS s7_l s7 s7_b lsup

* estimated wire loads
* The op-amp output runs across the resistor and MIM field (about 300 um of Metal3), the sensor node
* only from the core to the array's port (about 100 um); the array's own buses are in its extraction.
xwoutc OUTC VSS cparasitic c=40f
xwoutl OUTL VSS cparasitic c=80f
xwiin IIN VSS cparasitic c=20f
xwvout VOUT VSS cparasitic c=60f
xwvref VREF VSS cparasitic c=60f
xwvbp vbp VSS cparasitic c=20f
xwvbpc vbpc VSS cparasitic c=20f
xwvbn vbn VSS cparasitic c=40f
xwvbnc vbnc VSS cparasitic c=20f
xwcmp cmp_a VSS cparasitic c=10f
* Each shifter output, and each force drive, runs about 50 um to its gate.
xwiso isoh VSS cparasitic c=10f
xwpark parkh VSS cparasitic c=10f
xwtie tieh VSS cparasitic c=10f
xwfol folh VSS cparasitic c=10f
xwfolb folh_b VSS cparasitic c=10f
xwcalh calh VSS cparasitic c=10f
xwcalhb calh_b VSS cparasitic c=10f
xwgc gch VSS cparasitic c=10f
xwgcb gch_b VSS cparasitic c=10f
xwg0 g0 VSS cparasitic c=10f
xwg1 g1 VSS cparasitic c=10f
xwg2 g2 VSS cparasitic c=10f
xwg3 g3 VSS cparasitic c=10f
xwg4 g4 VSS cparasitic c=10f
xwg5 g5 VSS cparasitic c=10f
xwg6 g6 VSS cparasitic c=10f
xwg7 g7 VSS cparasitic c=10f
xws0 s0 VSS cparasitic c=10f
xws1 s1 VSS cparasitic c=10f
xws2 s2 VSS cparasitic c=10f
xws3 s3 VSS cparasitic c=10f
xws4 s4 VSS cparasitic c=10f
xws5 s5 VSS cparasitic c=10f
xws6 s6 VSS cparasitic c=10f
xws7 s7 VSS cparasitic c=10f
.ends tia_open

.subckt tia VDDA VDDD VSS IIN VREF IBIAS VOUT CMP ISO PARK TIE FOL CMP_EN CAL_HALF
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0
+ SENSE7 SENSE6 SENSE5 SENSE4 SENSE3 SENSE2 SENSE1 SENSE0 GCAL
xopen VDDA VDDD VSS IIN VREF IBIAS VOUT OUT OUT CMP ISO PARK TIE FOL CMP_EN CAL_HALF
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0
+ SENSE7 SENSE6 SENSE5 SENSE4 SENSE3 SENSE2 SENSE1 SENSE0 GCAL tia_open
.ends tia

.include "bias.spice"
.include "core.spice"
.include "fbarray.spice"
.include "rangesel.spice"
.include "gatedrive.spice"
.include "lsup.spice"
.include "lsdown.spice"
.include "gaincal.spice"
