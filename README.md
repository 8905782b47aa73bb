# nikrange: auto-ranging transimpedance amplifier macro on IHP SG13G2

nikrange is a hard macro for an electrochemical sensor chip. It reads a sensor current of 0.1 to
100 uA as a voltage below VREF, with one of eight feedback resistors (10 kOhm to 1 MOhm, all built
from one 100 kOhm rhigh unit) chosen by three range pins. The op-amp drives the selected resistor
through a force gate and a separate sense gate takes the resistor's own end to VOUT, so the gate
resistance sits inside the loop. At every reset release the control logic opens the loop, uses the
op-amp as its own comparator, nulls its offset with a 6-bit trim DAC by successive approximation,
then closes the loop on the range that RANGE selects and raises CAL_DONE. A range change ramps
the new force gate on and the old one off at about 0.1 V/us, so the sensor node stays still. A
rising edge on GAIN_CAL after CAL_DONE adds a 1 uA copy of IBIAS/5 into IIN, from which the host
calibrates the absolute gain of every range at once. The analog part uses sg13_hv MOS, rhigh and cap_cmim on VDDA (3.0 to 3.6 V); the logic is
sg13g2_stdcell on VDDD (1.2 V); it works from -20 to 85 C.

The datasheet, doc/datasheet.md, gives the pins, the host's protocol and the electrical figures by
corner.

```
            VDDA                                                      VDDD
 IBIAS --> [gaincal] -- [bias] ---+                              +-------------+
                                  v                              |  tia_ctrl   | <-- CLK, RST_N
 IIN  o--+--[iso]------------- in- [ opamp + trimdac ]-- OUT --+ |  SAR, range | <-- RANGE[2:0]
 100 pF  |                     in+ (VREF)    ^ trim, cal       | |  decode     | --> CAL_DONE
         +--[park]-- VREF      [tie pair]    |                 | |  GAIN_CAL   | <-- GAIN_CAL
         +--[gaincal: 1 uA]                  |                 | +-------------+
         |                                   |                 |     |       ^
         +-- R_k || C_k --+--[force k]-------+-----------------+     |       | cmp
                          +--[sense k]-- VOUT o (2 pF)               |       |
              [lsup x 29] <---- one-hot ranges, trim, modes (1.2 V) -+       |
              [gatedrive] ramps every force gate at 0.1 V/us                 |
              [lsdown]    <---- OUT, enabled only in calibration ------------+
```

## Results

Every figure below comes from one run, unless it names another: `taskset -c 0,1 bash .ci/run` on a
clean clone of commit d238f3e with an empty HOME, which ran `signoff run` on signoff/core.toml,
signoff/feedback.toml and signoff/tia.toml, all three to SIGNOFF PASS. Pinned to two cores, with
the machine otherwise idle, it took 71.5 minutes and 133.9 CPU-minutes (user plus sys of `bash
.ci/run`, from /usr/bin/time), against a budget of 80 minutes and 150 CPU-minutes. Commit 26acb00
had taken 76.6 minutes and 142.1 CPU-minutes pinned the same way while the other six cores ran
mismatch seeds, `make plots` and `make characterise`, before the faults on the array were narrowed
to `make array`. Commit db2558e ran on all 8 cores in 26.3 minutes (136.3 CPU-minutes) to SIGNOFF
PASS on all three configurations, against the budget of 30. All three runs gave the same figures
(values.csv of each configuration compared). Commit 3f32e39, which changed documents only, ran
pinned the same way to SIGNOFF PASS on all three configurations, and the rows of its values.csv
read against the tables below (cal, trim, read, calrange, rangestep, noise and flow) gave the same
figures. On a slower host it took 93.8 minutes and 177.8 CPU-minutes, over the budget (ci-cost in
signoff/pending), and commit 62a1754, which changed documents and the pending list only, took 90.2
minutes and 168.5 CPU-minutes there with the same figures and SIGNOFF PASS on all three. Where
the two-core run of d238f3e spent its time, summed over each bench's runs from each run deck's writing to its log's last line:

| Bench | Runs | Minutes |
|---|---|---|
| gain | 23 | 26.1 |
| cal | 23 | 17.7 |
| ratio | 63 | 16.7 |
| loop | 4 | 10.2 |
| read | 3 | 10.2 |
| rangestep | 3 | 8.4 |
| trim | 9 | 5.2 |
| model | 4 | 4.9 |
| calrange | 3 | 2.7 |
| offset | 30 | 2.7 |
| flow | 1 | 2.2 |
| clip, drift, noise, gaindrift, logic, array, comparator, gainleak | 18 | 5.0 |

The planted faults took 9.0 minutes of the run (mostly rangestep at every corner for
drive_unlimited), and signoff/feedback.toml under a minute.

Since the run of commit f367973 (70.3 minutes) the array's own sign-off and its extraction in
every bench were added; side by side on one core each, the gain deck at tt took 80 s with the
folded array and 84 s with the array's schematic.

The slow gates cost most of the growth since commit b7c2894 (35.3 minutes and 69.4 CPU-minutes):
the read and gain benches wait out every range change (read from 920 to 1280 us, gain from 1262 to
1742 us), rangestep and calrange are new, the loop bench gained the both-gates cases, and the
planted fault drive_unlimited reruns rangestep at every corner.
The rest went to signoff/core.toml, the project's own tests and the planted faults. The benches
simulate the core's extraction with its fingers merged, which took one run of the cal deck at tt
from 90 to 59 s (doc/failures/ci-cost-two-cores.md).

Each figure says where it comes from:

- **extracted**: the core (opamp, trimdac and calsw) and the feedback array simulated from their
  drawn and extracted layouts, build/gds/core.gds and build/gds/fbarray.gds, with bias, gaincal,
  rangesel, gatedrive, lsup and lsdown on their schematics and the logic in Icarus wherever it
  acts. The benches take Magic's extraction of the core with its parallel fingers merged and its
  shorted dummies dropped (layout/merge_fingers.py, 329 MOS into 46, every capacitor kept), and
  Magic's extraction of the array with the floating body net of each strip folded onto the
  strip's two ends (layout/fold_bodies.py, 3,743 of 3,902 fF kept), both of which signoff matches
  against the schematic. signoff marks these values "met on the schematic", since not every block
  is drawn. Every bench of signoff/tia.toml runs this way.
- **schematic**: blocks simulated from their schematics alone, without the core (the comparator bench:
  lsdown and the bias block with the logic's buffer as load).
- **model**: the numerical model (model/), fitted at each corner to transistor runs on the extracted netlists.
- **RTL** and **flow**: the logic in Icarus, and its stock-flow layout with OpenROAD's timing and
  the kit's KLayout DRC and LVS.

Corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -20 C, resistors and capacitors wcs) and fast (ff,
3.6 V, 85 C, bcs). Mismatch runs are at tt and 3.0 V with fixed seeds. doc/datasheet.md has the
rest of the figures by corner.

| Row | Limit | tt | slow | fast | Source, bench |
|---|---|---|---|---|---|
| Residual input offset 100 us after reset release | 0.6 mV max | 0.058 | 0.156 | 0.110 | extracted, cal |
| Residual, mismatch (20 samples) | 0.6 mV max | worst 0.303 | | | extracted, cal |
| Reset release to CAL_DONE | 100 us max | 62.0 | 62.0 | 62.0 | extracted, cal |
| Analog supply current after calibration | 170 uA max | 130.1 | | | extracted, cal |
| Offset before trim, mismatch (30 samples) | mean within 12 mV, sigma 3 mV max | mean -0.27, sigma 1.01 (4 sigma + mean 4.31 mV) | | | extracted, offset |
| Trim reach on the weaker side | 12 mV min | 15.9 | 18.3 | 14.1 | extracted, trim |
| Ratio of 1 MOhm to 10 kOhm through the closed loop, mismatch (30 samples) | 0.6 % max | mean - 3 sigma -0.42 %, mean + 3 sigma 0.49 % | | | extracted, ratio |
| The same ratio on the extracted array alone, two DC currents, mismatch (30 samples, signoff/feedback.toml) | 0.6 % max | mean - 3 sigma -0.28 %, mean + 3 sigma 0.30 % | | | extracted array, array_ratio |
| The same ratio at every corner without mismatch (own row) | 0.6 % max | 0.005 | 0.003 | 0.012 | extracted, ratio |
| Read error at 1 uA on 1 MOhm | 0.5 % max | 0.009 | 0.015 | 0.012 | extracted, read |
| Read error at 100 uA on 10 kOhm | 0.5 % max | 0.015 | 0.018 | 0.002 | extracted, read |
| Worst read error, 0.1 to 100 uA, all ranges | 1 % max | 0.061 | 0.115 | 0.162 | extracted, read |
| Closed-loop phase margin, worst of 8 ranges at zero and full scale | 50 deg min | 72.1 | 77.1 | 58.6 | extracted, loop |
| Model against transistors at 0.1 uA on 1 MOhm | 0.2 pp max | 0.0006 | 0.0005 | 0.0015 | model, model |
| Predicted yield for 1 % from 0.1 to 100 uA at 3.0 V (stretch) | 99 % min | 100 (lower bound 99.85) | | | model, model |
| Input noise on 1 MOhm, 0.1 Hz to 1 kHz, from .noise (stretch) | 10 pA max | 8.7 | 6.8 | 12.4 (missed) | extracted, noise |
| The extracted array's own share of it (own row) | 2.5 pA min | 4.07 | 3.17 | 5.49 | extracted, noise |
| Gain error of every range at full scale after the one-point calibration on 1 MOhm (own row) | 1 % max | 0.032 to 0.038 | 0.038 to 0.041 | 0.021 to 0.035 | extracted, gain |
| The same, mean + 3 sigma in 20 mismatch samples, worst range (own rows, one a range) | 1 % max | 0.80 (100 kOhm); 0.33 to 0.80 over the ranges | | | extracted, gain |
| Leakage of the off gain source into IIN (own row) | 1 pA max | | | 0.007 | extracted, gainleak |
| Gain correction from 27 C read at -20 and 85 C (own rows) | 5 to 15 % | +11.3, -12.6 | | | extracted, gaindrift |
| VREF - VOUT at the end of calibration with GAIN_CAL held high since power-up (own row) | 100 mV max | -0.06 | -0.15 | 0.11 | extracted, cal |
| Predicted yield against the absolute nominal after gain calibration (stretch, own row) | 99 % min | 100 (lower bound 99.85) | | | model, model |
| Model's offset sigma from the kit against the offset row (own goal) | 0.7 to 1.3 | 0.713 / 1.009 = 0.71 | | | model and extracted |
| Model's ratio sigma from the kit against the ratio run, 60 samples (own goal) | 0.7 to 1.3 | 0.1345 / 0.1411 = 0.95 | | | model and extracted |
| Clip current and over-range recovery on 10 kOhm (own rows) | 100 uA min, 10 us max | 166 uA, 2.7 us | 109 uA, 5.6 us | 277 uA, 2.3 us | extracted, clip |
| Offset left by a 3 mV correction after -20 to 85 C (own row) | 0.15 mV max | 0.010 | 0.081 | 0.087 | extracted, drift |
| Trim reach with 10 % kept for DAC mismatch; at 3.0 V, -20 and 85 C (own rows) | 13.2 mV min | 15.9 | 18.3 | 14.1; 13.57 at 3.0 V, -20 C | extracted, trim |
| Residual held with margin, corners and 20-sample mismatch (own rows) | 0.35 mV max | 0.058; worst sample 0.303 | 0.156 | 0.110 | extracted, cal |
| Phase margin at ff, 3.0 V, -20 C, bcs (own row, review V1) | 50 deg min | | | 69.6 | extracted, loop |
| Wrong decisions of the calibration comparator, OUT 2 mV above and below VREF (own row) | 0 | 0 | 0 | 0 | schematic, comparator |
| Logic bench failures, unknowns after reset, and clocks with a third range closed on RANGE bits written up to 2 us apart (own row) | 0 | 0, 0, 0 | | | RTL, logic |
| Logic flow: router violations, setup and hold slack (slow, fast Liberty, 5 % derate, worst of the flow's own, min, nominal and max RC extraction), KLayout DRC and LVS errors | 0, 0 ns min, 0, 0 | 0; 2998.5 / 0.296 ns; 2999.3 / 0.096 ns; 0; 0 | | | flow, flow |
| Worst IIN excursion over six range changes at a steady current (own row) | 50 mV max | 12.0 | 14.7 | 9.7 | extracted, rangestep |
| Worst time from the pins' change to VREF - VOUT within 0.1 % (own row) | 150 us max | 77.3 | 97.2 | 80.0 | extracted, rangestep |
| Calibration on 10 kOhm with 20 uA switched on at CAL_DONE through a 0.3 us lag: residual before it, CAL_DONE, IIN excursion after it (own rows) | 0.6 mV, 100 us, 50 mV max | 0.058, 62.0, 14.7 | 0.157, 62.0, 18.2 | 0.110, 62.0, 11.9 | extracted, calrange |
| Phase margin with the 50 kOhm gate on and the 10 kOhm gate at one and two times its resistor, zero and 20 uA (printed, not held) | | 41.2 | 51.9 | 30.1; 37.4 at 3.0 V, -20 C | extracted, loop |

The model takes every mismatch sigma from the kit's parameters (sg13g2_moshv_mismatch.lib and
rhigh's smm_rsh) and the drawn areas, with gm/I from an operating point at the corner. Its ratio
sigma of 0.135 % is 5 % below the 0.141 % that the ratio run measures over 60 samples on the
extracted array. Its offset sigma of 0.71 mV is 29 % below the 1.01 mV of this run's 30 offset
samples, at the edge of the goal's 30 %. The gate drives added devices to the netlist, which
redrew every mismatch sample, and this draw of 30 lies high (the drawn array did not move the
core's draws): 60 samples on each of seeds 2, 3 and 4 give 0.84, 0.72 and 0.71 mV (the
table below). A 30-sample sigma scatters by 13 %, as the ratio's did before its row took 60 samples
(doc/failures/ratio-sigma-goal-samples.md).

The drawn core (layout/core.py, doc/core_layout.png) is 240.1 x 428.7 um, 1.03e5 um^2, drawn from
the kit's PCells. In the same run signoff/core.toml found it DRC-clean, matched in LVS and within
its offset rows on its merged extraction (mean -0.27 mV, sigma 0.68 mV in 30 samples at 3.0 V).
Our own rule script (layout/rules.py) counted zero LU.b and wide-metal spacing violations and zero
ports without a label on metal.

The drawn feedback array (layout/fbarray.py, doc/fbarray_layout.png) is 435.3 x 212.6 um,
92,523 um^2, so core and array together take 0.195 mm^2 of the plan's 0.24 mm^2. Its 58 rhigh
units stand in one row in a mirror order of 29 units a side, with two dummies on VSS at each end,
under its 17 MIM plates (73,727 um^2, 42 % of the kit's recommended MIM for a chip). In the same run
signoff/feedback.toml found it DRC-clean and matched in LVS, held the locked ratio of its 1 MOhm to
its 10 kOhm range on its extraction alone (mean - 3 sigma -0.28 %, mean + 3 sigma 0.30 % in 30
samples at 3.0 V, against 0.6 %), and our rule script counted zero violations and zero unlabelled
ports on it. Every bench of signoff/tia.toml simulates its extraction, and the noise bench finds the
extracted resistors making their thermal noise (own row noise_array: 4.07, 3.17 and 5.49 pA at tt,
slow and fast, the 1 MOhm range's 4kT/R over the band).

The planted faults (tests/faults/) were each caught in the same run, each by the shortest run that
sees it: the follower switch driven in the compare clocks by the logic bench's sequence check, the
1 MOhm resistor of nine units, in the schematic and the drawn array alike, by the ratio at every
corner (ratio_corners, -9.99 to -10.0 %) and by the model's unit spread on the array bench, a unit
of the 1 MOhm string linked into the 800 kOhm string in the array's layout by LVS (array_link), the inverted comparator sense in the logic by the logic bench, the
comparator's input gates exchanged in lsdown by the comparator bench (two wrong decisions at every
corner), in+ and in- exchanged at the drawn pair by LVS, the force-gate drives' current limit
bypassed by rangestep's excursion row (range_kick), and the two-sample RANGE filter removed by the
logic bench's count of third ranges (logic_skew).

Every mismatch row also gave a value in every sample on three sample seeds besides the project's
(`signoff sim signoff/tia.toml BENCH --corner tt --samples N --seed S`, S = 2, 3 and 4, on commit
26acb00; N = 20 for cal and gain, 60 for offset and ratio, so those two rows took 60 samples
there, and the array's own row on signoff/feedback.toml with its 30). The project's own draw is the
CI run above. Each cell is the row's worst figure over the samples.

| Seed | Residual, 20 samples (mV) | CAL_DONE (us) | Offset mean / sigma (mV) | Ratio, worst of mean +- 3 sigma / sigma (%) | Array alone, worst of mean +- 3 sigma (%) | Gain after calibration, worst range, worst of mean +- 3 sigma (%) |
|---|---|---|---|---|---|---|
| project's | 0.303 | 62.0 | -0.27 / 1.01 (30 samples) | 0.49 (30) / 0.141 (60) | 0.30 | 0.80 (100k) |
| 2 | 0.288 | 62.0 | -0.39 / 0.84 (60) | 0.43 / 0.138 (60) | 0.53 | 0.74 (600k) |
| 3 | 0.294 | 62.0 | -0.43 / 0.72 (60) | 0.42 / 0.129 (60) | 0.48 | 0.76 (600k, mean - 3 sigma) |
| 4 | 0.296 | 62.0 | -0.42 / 0.71 (60) | 0.45 / 0.149 (60) | 0.44 | 0.90 (400k) |

The residual's own margin row (0.35 mV) is met on every seed. On commit b7c2894 it was missed on
seed 4 at 0.354 mV, and the merged extraction ran about 0.06 mV above Magic's unmerged netlist
there; the gate drives' devices have since redrawn those samples (the drawn array moved only the
resistors' draws). That spread is still not explained (doc/failures/merged-core-residual-spread.md),
but as the row now holds on every seed tried it is no longer on signoff/pending. The drawn core is unchanged since the runs of its
offset bench on seeds 2 to 30 (mean -0.78 to -0.28 mV, sigma 0.47 to 0.89 mV). The gain rows come
closest on seed 4, at 0.90 % on 400 kOhm, and the array's own ratio on seed 2, at -0.53 %.

`make crossings` ran cal, read, loop, trim, gain and gainleak once at five crossings of the corners
on commit f367973 (doc/crossings.md), with the core extracted and the array still on its schematic;
it was not rerun on the drawn array. Every row that gave values held, the weakest
being a phase margin of 58.3 degrees (ff, 3.0 V, 85 C) and a trim reach of 13.57 mV (ff, 3.0 V,
-20 C). The gain bench found no operating point at ff, 3.0 V, -20 C, as it did on commit b49029d
before this change, so the gain rows are unmeasured there; the item is on signoff/pending. The same
run on commit d3cc9a0 stalled cal and read in the supply ramp at ss, 3.0 V, -20 C with bcs, which
the 1 pF on gaincal's mirror nodes mended (doc/failures/gaincal-powerup-node.md).

A range change takes 100 us from the host's write to a reading within 0.1 %, and the host writes
the three range bits within 2 us of each other. The datasheet gives the sequence, the excursion by
corner, the clip current, the gain calibration's procedure and its temperature coefficient, the
largest sensor capacitance (150 pF at fast) and the calibration's load on VREF. The host should
recalibrate the gain whenever the die has moved by 2 K.

Open items, every one printed by CI, are in signoff/pending: the noise stretch row at fast, after
three recorded attempts, the gain bench's operating point at one crossing, and the parts of the plan not built yet (the range
switches, gate drives, shifters, comparator, bias and gain source drawn, and the macro assembled).

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the cosimulation model of the logic and runs the whole macro at the typical corner: calibration from power-up, then a read on every range. It prints the table of rows. |
| `make test` | Runs the project's own tests (the model's, the layout scripts' and the loop margin's pytest suites, and the logic bench's self-test), then `signoff run` on every configuration in signoff/, one after the other with every core. It fails on SIGNOFF FAIL or ERROR. |
| `make sim BENCH=loop CORNER=fast` | One bench at one corner while designing. |
| `make layout` | Draws the core and the feedback array from the kit's PCells with layout/core.py and layout/fbarray.py into build/gds/core.gds and build/gds/fbarray.gds (run with $PYTHON_EXE, whose KLayout has the kit's PCells). |
| `make extract` | Extracts both with `signoff extract` into build/magic/, merges the core's parallel fingers into build/extracted/core_merged.spice and folds the array's strip bodies onto their ends in build/extracted/fbarray_folded.spice, the netlists that every bench simulates. |
| `make array` | Draws and extracts the feedback array alone, as `make layout` and `make extract` do for it; the planted faults that change the array build with it. |
| `make plots` | Runs the benches afresh and redraws every picture in doc/ (doc/plots.md names each one's generator); it needs matplotlib. |
| `make characterise` | Runs the benches for the datasheet figures that no row holds (largest sensor capacitance, calibration's load on VREF and VDDA, the gain source's settling) and writes doc/characterisation.md. |
| `make crossings` | Runs cal, read, loop, trim, gain and gainleak once at five crossings of the corners and writes doc/crossings.md. |

The project needs `signoff`, the sign-off command installed on these machines. It builds nothing:
it runs the project's benches at the corners and mismatch samples of the locked limits and judges
every row. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands on the pending list, signoff/pending, which CI prints.

Other tools used where the machine has them: ngspice 45 with d_cosim and Icarus Verilog 13 (the
logic runs inside the analog benches), Yosys and OpenROAD through the stock OpenROAD-flow-scripts,
and Python 3.11 with numpy, scipy, pytest and KLayout's Python module for the model, the tests and
the rule script (installed by .ci/run); the layout script runs in $PYTHON_EXE, whose KLayout loads the kit's PCells.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block: bias, gaincal (IBIAS input mirror and the 1 uA gain source), opamp, trimdac, calsw, core, fbarray, rangesel, gatedrive (the slew-limited force-gate drives), lsup, lsdown, and the analog top tia |
| rtl/ | tia_ctrl.sv (reset, range and GAIN_CAL synchronisers, the two-sample RANGE filter and ramped range changes, SAR calibration) and its cosimulation wrapper |
| benches/ | Plain ngspice decks: cal, calrange (calibration on 10 kOhm with a current at CAL_DONE), read, rangestep (range changes at a steady current), offset, trim, ratio, noise (with noise_array.py, the array's share), drift, gain, gainleak, gaindrift, clip, comparator (lsdown alone), with shared pin, control and first-guess includes; the loop bench (loop.py with its fixture loop.inc and its judge loop_margin.py), core_offset for the drawn core and array_ratio for the drawn array |
| layout/ | core.py and fbarray.py, which draw the core and the feedback array from the kit's PCells with the helpers of canvas.py; merge_fingers.py, which merges the parallel fingers of the core's extraction, and fold_bodies.py, which folds the array's strip bodies onto their ends; rules.py, our own LU.b, wide-metal spacing and port-label count; plot.py for the pictures |
| model/ | The numerical model, its sign-off command bench (run_model.py, which with the argument array is also the short array bench of the unit spread) and its tests |
| scripts/, flow/ | The logic bench, the crossings run (crossings.py), the pictures and datasheet figures (plots.py, characterise.py), and the stock-flow script with its configuration, extraction, DRC and LVS |
| signoff/ | tia.toml (cells, benches, faults), core.toml (the drawn core) and feedback.toml (the drawn feedback array), the locked tia.limits.toml, core.limits.toml and feedback.limits.toml, and pending |
| tests/ | The logic testbenches, planted faults (patches), the tests of the layout and plot scripts and test inputs |
| doc/ | The datasheet, the review table (design_review.rst), the crossings and characterisation (crossings.md, characterisation.md, both generated), the pictures and one note for each design failure (failures/) |
