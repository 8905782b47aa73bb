# nikrange datasheet

nikrange is an auto-ranging transimpedance amplifier macro for electrochemical sensors on IHP
SG13G2. It turns a sensor current of 0.1 to 100 uA into a voltage below VREF on one of eight
feedback resistors, from 10 kOhm to 1 MOhm, which the host picks with three range pins. Every
resistor is built from one 100 kOhm rhigh unit, and the op-amp drives the selected one through a
force gate while a separate sense gate takes its own end to VOUT, so no gate resistance reaches the
reading. At every reset release the macro nulls the op-amp's offset with a 6-bit trim DAC and
raises CAL_DONE. A one-point gain calibration through the pin GAIN_CAL tells the host the absolute
transimpedance of every range to within 1 %.

```
 IBIAS (5 uA) --> [gaincal: input mirror, 1 uA source] --> [bias]
                     | 1 uA while gain calibration is on
 IIN o---------------+--[iso]-- in- [op-amp + 6-bit trim DAC] -- OUT --[force k]--+
 100 pF              |          in+ = VREF                                         |
                     +--[park]-- VREF                                              |
                     +---------------------------- R_k || C_k ---------------------+
                                                                                   |
                                                 VOUT (2 pF) o----[sense k]--------+
 tia_ctrl: reset and SAR calibration, RANGE filter and ramped range changes, GAIN_CAL, CAL_DONE
 gatedrive: every force gate ramped at about 0.1 V/us
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply |
| VSS | ground | | common ground |
| IIN | input | analog | sensor node; the sensor pushes its current in |
| VREF | input | analog | VDDA/2 through 1 kOhm; draws no DC current in normal operation |
| IBIAS | input | analog | 5 uA flowing into the pin, the absolute reference of the gain calibration |
| VOUT | output | analog | VREF - I x R of the selected range, for an ADC input of 2 pF |
| CLK | input | VDDD | 250 kHz |
| RST_N | input | VDDD | low holds reset; the offset calibration starts at its release |
| RANGE[2:0] | input | VDDD | feedback resistor code, asynchronous to CLK; the three bits written within 2 us of each other |
| GAIN_CAL | input | VDDD | a rise after CAL_DONE adds a 1 uA copy of IBIAS/5 into IIN until it falls |
| CAL_DONE | output | VDDD | high once the offset trim is set and the loop is closed on the selected range |

| RANGE | Feedback | Full scale (1 V below VREF) | Band we read on it | Units |
|---|---|---|---|---|
| 000 | 10 kOhm | 100 uA | 20 to 100 uA | 10 in parallel |
| 001 | 50 kOhm | 20 uA | 10 to 20 uA | four strings of two |
| 010 | 100 kOhm | 10 uA | 5 to 10 uA | two strings of two |
| 011 | 200 kOhm | 5 uA | 2.5 to 5 uA | two strings of four |
| 100 | 400 kOhm | 2.5 uA | 1.67 to 2.5 uA | 4 in series |
| 101 | 600 kOhm | 1.67 uA | 1.25 to 1.67 uA | 6 in series |
| 110 | 800 kOhm | 1.25 uA | 1 to 1.25 uA | 8 in series |
| 111 | 1 MOhm | 1 uA | 0.1 to 1 uA | 10 in series |

The nominal values hold at tt and 27 C. The rhigh sheet spreads from x0.66 (fast) to x1.39 (slow)
and moves by -2300 ppm/K, which is why the host calibrates the gain (see below). The ranges track
each other to within the mismatch figures of the electrical table.

## Operation

### Power-up and offset calibration

The host holds RST_N low while the supplies come up, sets RANGE, and releases RST_N with the sensor
current held at zero. During reset and calibration the sensor node IIN is parked on VREF and isolated
from the op-amp, the feedback gates are open and the op-amp serves as its own comparator. The logic
then searches the 6-bit trim code by successive approximation, two clocks a bit. In the last
follower clock the force and sense gates of the range that RANGE selects close while IIN is still
parked (the gate drives are fast while it is), and the next clock swaps the park switch for the
isolation switch. CAL_DONE rises 62.0 us after the release at every corner (at 250 kHz) and means
that the trim is set and the loop is closed on the selected range, so the host's first current
meets no range change. With RANGE at 000 and 20 uA switched on as CAL_DONE rises with a 0.3 us
time constant, IIN moves by at most 18.3 mV. A faster step moves it further. The residual offset
has settled to well within 0.6 mV by 100 us after the release. A RANGE code written during
calibration is taken up after CAL_DONE as an ordinary range change. A new reset repeats the whole
sequence, so the host must again hold the sensor at zero until CAL_DONE.

During calibration the macro draws about 137 uA (against 130.1 uA once CAL_DONE is high, both with the 5 uA of IBIAS) from VDDA, and the switches around the op-amp
inputs move about 1.3 pC in each direction, 0.18 pC net at most, with peaks of 31 to 50 uA through the VREF pin, so the VREF source must hold its voltage against
that charge (the bench drives VREF from VDDA/2 through 1 kOhm).

### Reading

After CAL_DONE the host reads VOUT against VREF: VREF - VOUT = I x R of the selected range, 1 V at
full scale. The host should step one range at a time at the band edges of the table above.

A range change takes 100 us from the host's write to a reading within 0.1 %. The logic samples
RANGE through a two-flop synchroniser and takes a new code only when two successive samples agree,
so the host must write the three range bits within 2 us (half a clock period) of each other. With
the bits that close together no range other than the old and the new one ever closes. Three clocks
after the first sample of the new code the new force gate starts to ramp on. Nine clocks later
(36 us, when that gate is fully on even at 3.6 V) the sense gate moves to the new range and the old
force gate ramps off, and after eight more clocks a further code can be taken. A code written
during a change waits for it to end.

Every force gate is driven by a current-starved stage at about 0.1 V/us on both edges (0.09 to
0.13 V/us and 24 to 29 us for a full swing in a scratch run of the drive bank at the corners), so OUT follows the gate and the sensor node moves by at most 14.6 mV (table),
where the first macro's fast gates kicked it by up to 391 mV. VREF - VOUT is within 0.1 % of its
final value at most 92 us after the pins change (1 MOhm to 800 kOhm at slow, where 800 kOhm
settles slowest). The old gate ramps off last, and while OUT sits low at full scale it stays on
until near the end of its ramp, so the host should wait the whole 100 us before it reads.

### Over-range

Above full scale the 10 kOhm range leaves its straight line by 1 % at the clip current of the
electrical table (above 100 uA at every corner, least at slow, where rhigh is 1.39 times nominal).
Past it OUT rails, IIN leaves VREF and the reading no longer follows the current. The host should
step down a range when VREF - VOUT passes about 0.95 V. After a step from 1.5 times full scale back
to half scale, the reading is within 0.5 % again after the recovery time of the table.

### Gain calibration

The absolute value of rhigh spreads by -34 to +39 % over process and temperature, so the host knows
no range's transimpedance in absolute terms until it calibrates the gain once. All eight ranges are
built from the same unit, so one measurement corrects them all:

1. With the sensor current steady (zero is best), select 1 MOhm and read D0 = VREF - VOUT.
2. Raise GAIN_CAL (after CAL_DONE; a level held from before is ignored until it is lowered and
   raised again). A 1 uA copy of IBIAS/5 now flows into IIN. Wait about 35 us at tt (10 us of it in the synchroniser) for 0.1 % on 1 MOhm and read D1.
3. Lower GAIN_CAL. The gain factor is g = (D1 - D0) / (1 uA x 1 MOhm).
4. Read any range k as I = (VREF - VOUT - D_zero) / (g x R_k), with R_k the nominal value of the
   table above and D_zero the reading at zero current (the residual offset).

The difference D1 - D0 cancels the offset, VREF and any steady sensor current, so the host can
repeat the calibration while the sensor runs, as long as the sensor current plus 1 uA stays within
the range (800 kOhm also serves). A reset turns the source off. The source draws nothing while
GAIN_CAL is low, and its path into IIN leaks 0.007 pA at the fast corner.

The correction holds at the temperature where it was taken. rhigh moves by about -2300 ppm/K, so a
correction taken at 27 C is +11.3 % off at -20 C and -12.6 % off at 85 C (gaindrift bench, tt).
To hold the reading within 0.5 % the host should recalibrate whenever the die has moved by 2 K, and
within 1 % after 4 K.

The copy is one fifth of IBIAS, so the absolute accuracy can be no better than that of IBIAS: a 1 %
error of IBIAS is a 1 % error of every reading after gain calibration. The mirror chain from IBIAS
to the copy adds about 0.11 % (the model's kit equations) to 0.13 % (a 40-draw block run) sigma from mismatch, within the gain-calibration rows below.

## Electrical characteristics

Figures come from the CI run of commit 26acb00 (`taskset -c 0,1 bash .ci/run` on a clean clone),
with the core and the feedback array simulated from their extracted layouts (the core's parallel
fingers merged, the array's strip bodies folded onto their ends) and the other blocks on their
schematics (marked "extracted"), from the model fitted to that run ("model"), or from `make
characterise` on commit 5f7b603 ("characterise", doc/characterisation.md, the same circuits as
26acb00). Corners: tt (3.3 V, 27 C), slow (ss,
3.0 V, -20 C, resistors and capacitors wcs), fast (ff, 3.6 V, 85 C, bcs). Mismatch runs are at tt
and 3.0 V with fixed seeds.

| Parameter | Condition | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|---|
| Analog supply current | after calibration, zero sensor current | 130.1 uA | 130.2 uA | 130.0 uA | 170 uA at tt | extracted, cal |
| Analog supply current | during calibration | 137.3 uA | 137.0 uA | 137.7 uA | | characterise |
| Reset release to CAL_DONE | loop closed on the selected range | 62.0 us | 62.0 us | 62.0 us | 100 us | extracted, cal |
| IIN excursion after CAL_DONE | 10 kOhm, 20 uA switched on as CAL_DONE rises with a 0.3 us time constant | 14.8 mV | 18.3 mV | 12.0 mV | 50 mV (own) | extracted, calrange |
| Residual input offset | 100 us after reset release | 0.058 mV | 0.156 mV | 0.110 mV | 0.6 mV | extracted, cal |
| Residual input offset, mismatch | worst of 20 samples | 0.303 mV | | | 0.6 mV | extracted, cal |
| Offset before trim, mismatch | 30 samples | mean -0.27 mV, sigma 1.01 mV (mean + 4 sigma 4.31 mV) | | | 4 sigma + mean within 12 mV | extracted, offset |
| Trim reach | weaker side of zero | 15.9 mV | 18.3 mV | 14.1 mV | 12 mV | extracted, trim |
| Offset left after -20 to 85 C | 3 mV correction | 0.010 mV | 0.081 mV | 0.087 mV | 0.15 mV (own) | extracted, drift |
| Read error at 1 uA on 1 MOhm | against the corner's resistor | 0.009 % | 0.015 % | 0.012 % | 0.5 % | extracted, read |
| Read error at 100 uA on 10 kOhm | against the corner's resistor | 0.015 % | 0.018 % | 0.002 % | 0.5 % | extracted, read |
| Worst read error | 0.1 to 100 uA, all ranges | 0.061 % | 0.115 % | 0.162 % | 1 % | extracted, read |
| Ratio of 1 MOhm to 10 kOhm, mismatch | 30 samples | mean - 3 sigma -0.42 %, mean + 3 sigma +0.49 % | | | 0.6 % | extracted, ratio |
| Ratio of 1 MOhm to 10 kOhm, array alone | two DC currents, 30 samples | mean - 3 sigma -0.28 %, mean + 3 sigma +0.30 % | | | 0.6 % | extracted array, array_ratio |
| Range-change excursion of IIN | worst of six changes at a steady current | 12.0 mV | 14.7 mV | 9.7 mV | 50 mV (own) | extracted, rangestep |
| Range-change settling | pins' change to VREF - VOUT within 0.1 %, worst of six | 77.3 us | 97.2 us | 80.0 us | 150 us (own) | extracted, rangestep |
| Range change time | host's write to a reading, RANGE bits within 2 us of each other | 100 us | 100 us | 100 us | | from the settling above |
| Off-gate leakage into the resistor ends | OUT 1.4 V below VREF | 0.09 pA | 0.04 pA | 0.44 pA | | extracted, read |
| Phase margin, worst range | 100 pF at IIN, zero and full scale | 72.1 deg | 77.1 deg | 58.6 deg | 50 deg | extracted, loop |
| Phase margin during a change | 50 kOhm gate on, 10 kOhm gate at 1 and 2 times its resistor, 0 and 20 uA | 41.2 deg | 51.9 deg | 30.1 deg | for about 1 us, not held | extracted, loop |
| Largest sensor capacitance | every range keeps 50 deg | 300 pF | 300 pF | 150 pF | | characterise |
| Clip current on 10 kOhm | reading leaves 1 % | 166 uA | 109 uA | 277 uA | 100 uA (own) | extracted, clip |
| Over-range recovery on 10 kOhm | 150 to 50 uA, back within 0.5 % | 2.7 us | 5.6 us | 2.3 us | 10 us (own) | extracted, clip |
| Input noise on 1 MOhm | 0.1 Hz to 1 kHz, from .noise | 8.7 pA | 6.8 pA | 12.4 pA (missed) | 10 pA (stretch) | extracted, noise |
| Input noise of the feedback array alone | the same, extracted array's resistors only | 4.07 pA | 3.17 pA | 5.49 pA | 2.5 pA min (own) | extracted, noise |
| Gain error after one-point calibration | full scale, every range | 0.032 to 0.038 % | 0.038 to 0.041 % | 0.021 to 0.035 % | 1 % (own) | extracted, gain |
| Gain error after calibration, mismatch | 20 samples, worst range (100 kOhm), mean + 3 sigma | 0.80 % | | | 1 % (own) | extracted, gain |
| Gain correction taken at 27 C | read at -20 C, 85 C | +11.3 %, -12.6 % | | | | extracted, gaindrift |
| Gain source leakage into IIN | off, IIN within 0.6 mV of VREF | | | 0.007 pA | 1 pA (own) | extracted, gainleak |
| Gain source settling | GAIN_CAL pin to 0.1 % on 1 MOhm | 35 us | | | | characterise |
| Charge through VREF during calibration | either way, net | 1.31 pC, 0.15 pC | 1.24 pC, 0.23 pC | 1.36 pC, 0.018 pC | | characterise |
| Model against transistors | read error at 0.1 uA on 1 MOhm | 0.0006 pp | 0.0005 pp | 0.0015 pp | 0.2 pp | model |
| Predicted yield, 1 % from 0.1 to 100 uA | against the corner's resistors, and against the absolute nominal after gain calibration | 100 %, 100 % (lower bound 99.85 %, 2000 parts) | | | 99 % (stretch) | model, at 3.0 V |

The model draws its mismatch from the kit's parameters and the drawn areas. It predicts an offset
sigma of 0.71 mV and a ratio sigma of 0.135 %, 0.71 and 1.03 times what the offset and ratio
mismatch runs measure in the same CI run, the ratio over 60 samples (goals of our own hold both
within 30 %). The offset run's 30 samples lie high in this draw: 60 samples on each of three other
seeds give 0.71 to 0.84 mV. It puts 99 % of
parts within 0.63 % worst read error after gain calibration at tt.


## Curves

The curves come from `make plots` on commit 26acb00, with the core and the array extracted
(doc/plots.md names each one's generator).

![Read error against sensor current](read_error.png)

The read error of every range at both ends of its band, after calibration, against the corner's
own resistor values. The worst point is 0.1 uA on 1 MOhm, where the residual offset is largest
against the 0.1 V reading.

![Phase margin per range](phase_margin.png)

The closed-loop phase margin of every range with 100 pF at IIN, at zero and at full-scale current.
The fast corner is the weakest, on 10 kOhm at zero current.

![Offset before trim](offset_histogram.png)

The op-amp's input offset with the trim at mid-code in 30 mismatch samples at tt and 3.0 V, against
the trim reach of about 14 mV or more on either side.

![Calibration from power-up](calibration.png)

Calibration at tt: the supplies ramp in 10 us, reset is released at 20 us (time zero here), the
search settles the trim code in six decisions and CAL_DONE rises 62 us after the release.

![Core layout](core_layout.png)

![Feedback array layout](fbarray_layout.png)

## Layout

The op-amp, trim DAC and calibration switches are drawn as one core from the kit's PCells
(layout/core.py), 240.1 x 428.7 um (0.103 mm2), with a common-centroid input pair and the DAC units
spread over their array. The feedback array is drawn by layout/fbarray.py, 435.3 x 212.6 um
(92,523 um2), so core and array together take 0.195 mm2. Both are DRC clean and match their
schematics in LVS, and every figure marked "extracted" simulates their extracted netlists. The
offset of the drawn core alone, in 30 mismatch samples at 3.0 V on its extraction, is in the core's
own sign-off (signoff/core.toml), and the array's ratio on its extraction in the array's
(signoff/feedback.toml). The range switches, gate drives, shifters, comparator, bias and gain
source are not drawn yet, and the logic's stock-flow layout is 5,195 um2 of cells (the flow bench
of the CI run above) on the flow's 150 x 150 um die.

The array's 58 rhigh units (2 x 141 um) stand in one row at a 4 um pitch with two dummies on VSS at
each end, inside a substrate tie ring. The ranges are interleaved in a mirror order of 29 units a
side, so the centroid of every range sits at the centre of the row and a linear gradient of sheet
resistance cancels in every ratio. Series links and the range ends run on Metal3 tracks in a
channel above and below the strips, and the 17 MIM plates (Metal5 to TopMetal1) stand over the row
in three rows, each range's plates together, with every top plate on IIN. The array holds 73,727
um2 of MIM (the MIM layer's area in build/gds/fbarray.gds as layout/fbarray.py draws it at commit
26acb00, read with KLayout), 42 % of the kit's recommended total for a chip (174,800 um2, rule MIM.gR), which the
chip's other MIM must leave room for. Its TopMetal1 covers 79 % of its area (the same reading), above the chip-wide
maximum of 70 % (TM1.d), so the chip's fill elsewhere must bring the global density down. Nothing
should be routed on TopMetal2 over the array, where it would couple into IIN.

IIN and RE0 carry the 10 kOhm range's 100 uA on 4 um Metal3 buses, and RE0 joins its top and bottom
channels by four Metal4 straps. From Metal3 and Metal4's typical 0.088 Ohm per square, they add
about 3 Ohm (0.03 %) to the 10 kOhm range alone, which the extraction (capacitance only) does not
hold. The ports (IIN, RE0 to RE7) are labelled on their Metal3 buses in the bottom channel, and VSS on
the tie ring's corner.
