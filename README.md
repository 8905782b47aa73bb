# nikrange: auto-ranging transimpedance amplifier macro on IHP SG13G2

nikrange is a hard macro for an electrochemical sensor chip. It reads a sensor current of 0.1 to
100 uA as a voltage below VREF, with one of eight feedback resistors (10 kOhm to 1 MOhm, all built
from one 100 kOhm rhigh unit) chosen by three range pins. The op-amp drives the selected resistor
through a force gate and a separate sense gate takes the resistor's own end to VOUT, so the gate
resistance sits inside the loop. At every reset release the control logic opens the loop, uses the
op-amp as its own comparator, nulls its offset with a 6-bit trim DAC by successive approximation,
then closes the loop on 1 MOhm and raises CAL_DONE. The analog part uses sg13_hv MOS, rhigh and
cap_cmim on VDDA (3.0 to 3.6 V); the logic is sg13g2_stdcell on VDDD (1.2 V); it works from -20 to
85 C.

```
            VDDA                                                      VDDD
 IBIAS --> [bias] -- bias lines --+                              +-------------+
                                  v                              |  tia_ctrl   | <-- CLK, RST_N
 IIN  o--+--[iso]------------- in- [ opamp + trimdac ]-- OUT --+ |  SAR, range | <-- RANGE[2:0]
 100 pF  |                     in+ (VREF)    ^ trim, cal       | |  decode     | --> CAL_DONE
         +--[park]-- VREF      [tie pair]    |                 | +-------------+
         |                                   |                 |     |       ^
         +-- R_k || C_k --+--[force k]-------+-----------------+     |       | cmp
                          +--[sense k]-- VOUT o (2 pF)               |       |
              [lsup x 27] <---- one-hot ranges, trim, modes (1.2 V) -+       |
              [lsdown]    <---- OUT, enabled only in calibration ------------+
```

## Results

Every figure below comes from one run, unless it names another: `bash .ci/run` on a clean clone of
commit 151bc3d, which ran `signoff run signoff/tia.toml` and `signoff run signoff/core.toml`, both to
SIGNOFF PASS, in 33.5 minutes on 8 cores (over the 30 minutes planned: see ci-time in
signoff/pending). Each figure says where it comes from:

- **extracted core**: the core (opamp, trimdac and calsw) simulated from its drawn and extracted
  layout, build/gds/core.gds, with bias, fbarray, rangesel, lsup and lsdown on their schematics
  and the logic in Icarus wherever it acts. signoff marks these values "met on the schematic",
  since not every block is drawn. Every bench of signoff/tia.toml runs this way.
- **model**: the numerical model (model/), fitted at each corner to transistor runs on the extracted core.
- **RTL** and **flow**: the logic in Icarus, and its stock-flow layout with OpenROAD's timing.

Corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -20 C, resistors and capacitors wcs) and fast (ff,
3.6 V, 85 C, bcs). Mismatch runs are at tt and 3.0 V with fixed seeds.

| Row | Limit | tt | slow | fast | Source, bench |
|---|---|---|---|---|---|
| Residual input offset 100 us after reset release | 0.6 mV max | 0.058 | 0.156 | 0.110 | extracted core, cal |
| Residual, mismatch (20 samples) | 0.6 mV max | worst 0.258 | | | extracted core, cal |
| Reset release to CAL_DONE | 100 us max | 62.0 | 62.0 | 62.0 | extracted core, cal |
| Analog supply current after calibration | 170 uA max | 117.6 | | | extracted core, cal |
| Offset before trim, mismatch (30 samples) | mean within 12 mV, sigma 3 mV max | mean -0.29, sigma 0.81 (4 sigma + mean 3.54 mV) | | | extracted core, offset |
| Trim reach on the weaker side | 12 mV min | 15.9 | 18.3 | 14.1 | extracted core, trim |
| Ratio of 1 MOhm to 10 kOhm through the closed loop, mismatch (30 samples) | 0.6 % max | mean - 3 sigma -0.26 %, mean + 3 sigma 0.42 % | | | extracted core, ratio |
| Read error at 1 uA on 1 MOhm | 0.5 % max | 0.009 | 0.015 | 0.012 | extracted core, read |
| Read error at 100 uA on 10 kOhm | 0.5 % max | 0.015 | 0.018 | 0.002 | extracted core, read |
| Worst read error, 0.1 to 100 uA, all ranges | 1 % max | 0.061 | 0.115 | 0.163 | extracted core, read |
| Closed-loop phase margin, worst of 8 ranges at zero and full scale | 50 deg min | 72.4 | 77.4 | 58.7 | extracted core, loop |
| Model against transistors at 0.1 uA on 1 MOhm | 0.2 pp max | 0.0001 | 0.0003 | 0.0006 | model, model |
| Predicted yield for 1 % from 0.1 to 100 uA at 3.0 V (stretch) | 99 % min | 99.9 | | | model, model |
| Input noise on 1 MOhm, 0.1 Hz to 1 kHz, from .noise (stretch) | 10 pA max | 8.7 | 6.7 | 12.4 (missed) | extracted core, noise |
| Offset left by a 3 mV correction after -20 to 85 C (own row) | 0.15 mV max | 0.004 | 0.075 | 0.093 | extracted core, drift |
| Trim reach with 10 % kept for DAC mismatch (own row) | 13.2 mV min | 15.9 | 18.3 | 14.1 | extracted core, trim |
| Trim reach at 3.0 V, -20 and 85 C (own row) | 13.2 mV min | 15.9 | 17.8 | 13.55 | extracted core, trim |
| Residual held with margin, corners and 20-sample mismatch (own rows) | 0.35 mV max | 0.058; worst sample 0.258 | 0.156 | 0.110 | extracted core, cal |
| Phase margin at ff, 3.0 V, -20 C, bcs (own row, review V1) | 50 deg min | | | 69.9 | extracted core, loop |
| Logic bench failures, unknowns after reset | 0 | 0, 0 | | | RTL, logic |
| Logic flow: router violations, setup and hold slack (slow, fast Liberty, 5 % derate) | 0, 0 ns min | 0; 2998.8 / 0.406 ns; 2999.4 / 0.141 ns | | | flow, flow |

The drawn core (layout/core.py, doc/core_layout.png) is 240.1 x 428.7 um, 1.03e5 um^2, drawn from
the kit's PCells. In the same run signoff/core.toml found it DRC-clean, matched in LVS, and gave an
offset mean of -0.29 mV and sigma of 0.81 mV in 30 samples at 3.0 V with the trim at mid-code
(4 sigma + mean 3.54 mV, goal 12 mV), on its extraction. Our own rule script (layout/rules.py)
counted zero LU.b and wide-metal spacing violations and zero ports without a label on metal.

The planted faults (tests/faults/) were each caught in the same run: the follower switch driven in
the compare clocks by the model's agreement (0.69 pp at fast), the 1 MOhm resistor of nine units by
the ratio row (-10.3 %) and by the model's unit spread (-8.9 %), the inverted comparator sense in
the logic by the logic bench (16,056 failed checks), the comparator's input gates exchanged in
lsdown by the residual (14.6 to 18.7 mV at every corner), and in+ and in- exchanged at the drawn
pair by LVS.

`make crossings` ran cal, read, loop and trim once at five crossings of the corners on commit
83fac99 (doc/crossings.md, extracted core): every row held, the weakest being a phase margin of
57.8 degrees (ss, 3.0 V, 85 C, bcs) and a trim reach of 13.55 mV (ff, 3.0 V, -20 C, bcs).

A range change kicks the sensor node while the new feedback capacitor meets the step of OUT. The
read bench prints the excursion of IIN for every step of its host sequence. At tt, on the
schematics in the CI run of commit d3d3b43, it is 46 mV from 1 MOhm to 800 kOhm at 1 uA, 152 mV
from 100 kOhm to 50 kOhm at 10 uA and 275 mV from 50 kOhm to 10 kOhm at 20 uA; at slow the last is
398 mV, at fast 169 mV. The host should let about 40 us pass after a range change before it reads.
The off-gate leakage of the range switches into the resistor ends with OUT 1.4 V below VREF is
0.09 pA at tt and 0.44 pA at fast in the same run.

The trim correction is flat over temperature because the input pair is degenerated (see the
review table in doc/design_review.rst), so a part calibrated cold and read hot keeps its offset
within 0.1 mV for a 3 mV correction. The host still holds the sensor current at zero until
CAL_DONE, after every reset.

Run times of the benches in the run of commit 151bc3d, each run on one core while eight or more
ran at once: cal 181 s a run (261 s at most), read 8 minutes (10 at most), loop 2.6 minutes, model
4 minutes (4.9 at most), trim 61 s, drift 54 s, noise 15 s, offset 12 s a sample, ratio 19 s a
sample. The whole run took 182 CPU-minutes; the extracted core's 335 devices, against 50 on its
schematic, make each run 1.5 to 2 times slower than on the schematics
(doc/failures/ci-time-extracted-core.md).

Open items, every one printed by CI, are in signoff/pending: the noise stretch row at fast, the
model's yield sigmas, the clip current, the logic flow's single RC extraction, the gain
calibration, the datasheet, and the CI time.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the cosimulation model of the logic and runs the whole macro at the typical corner: calibration from power-up, then a read on every range. It prints the table of rows. |
| `make test` | Runs the project's own tests (the model's, the layout rule script's and the loop margin's pytest suites, and the logic bench's self-test), then `signoff run` on every configuration in signoff/ side by side. It fails on SIGNOFF FAIL or ERROR. |
| `make sim BENCH=loop CORNER=fast` | One bench at one corner while designing. |
| `make layout` | Draws the core from the kit's PCells with layout/core.py into build/gds/core.gds (run with $PYTHON_EXE, whose KLayout has the kit's PCells). |
| `make plots` | Redraws the committed pictures (doc/plots.md names each one's generator). |
| `make crossings` | Runs cal, read, loop and trim once at five crossings of the corners and writes doc/crossings.md. |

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
| circuits/ | One hand-written SPICE subcircuit a block: bias, opamp, trimdac, calsw, core, fbarray, rangesel, lsup, lsdown, and the analog top tia |
| rtl/ | tia_ctrl.sv (reset and range synchronisers, one-hot decode, SAR calibration) and its cosimulation wrapper |
| benches/ | Plain ngspice decks: cal, read, offset, trim, ratio, noise, drift, with shared pin, control and first-guess includes; the loop bench (loop.py with its fixture loop.inc and its judge loop_margin.py) and core_offset for the drawn core |
| layout/ | core.py, which draws the core from the kit's PCells; rules.py, our own LU.b, wide-metal spacing and port-label count; plot.py for the picture |
| model/ | The numerical model, its sign-off command bench and its tests |
| scripts/, flow/ | The logic bench, the crossings run (crossings.py) and the stock-flow script with its configuration |
| signoff/ | tia.toml (cells, benches, faults) and core.toml (the drawn core), the locked tia.limits.toml and core.limits.toml, and pending |
| tests/ | The logic testbenches, planted faults (patches) and test inputs |
| doc/ | The review table (design_review.rst), the crossings (crossings.md, generated), the core's picture and one note for each design failure (failures/) |
