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

Every figure below comes from one run: `bash .ci/run` on a clean clone of commit d3d3b43, which ran
`signoff run signoff/tia.toml` to SIGNOFF PASS in 18 minutes on 8 cores. All of them are transistor
level on the schematics (no block is drawn yet), with the logic in Icarus wherever it acts. Corners
are tt (3.3 V, 27 C), slow (ss, 3.0 V, -20 C, resistors and capacitors wcs) and fast (ff, 3.6 V,
85 C, bcs). Mismatch runs are at tt and 3.0 V with fixed seeds.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Residual input offset 100 us after reset release | 0.6 mV max | 0.025 | 0.115 | 0.131 | cal |
| Residual, mismatch (20 samples) | 0.6 mV max | worst 0.223 | | | cal |
| Reset release to CAL_DONE | 100 us max | 62.0 | 62.0 | 62.0 | cal |
| Analog supply current after calibration | 170 uA max | 117.5 | | | cal |
| Offset before trim, mismatch (30 samples) | mean within 12 mV, sigma 3 mV max | mean -0.81, sigma 0.81 (4 sigma + mean 4.0 mV) | | | offset |
| Trim reach on the weaker side | 12 mV min | 14.3 | 16.4 | 12.7 | trim |
| Ratio of 1 MOhm to 10 kOhm, mismatch (30 samples) | 0.6 % max | mean + 3 sigma 0.42 % | | | ratio |
| Read error at 1 uA on 1 MOhm | 0.5 % max | 0.006 | 0.012 | 0.015 | read |
| Read error at 100 uA on 10 kOhm | 0.5 % max | 0.011 | 0.015 | 0.002 | read |
| Worst read error, 0.1 to 100 uA, all ranges | 1 % max | 0.029 | 0.086 | 0.194 | read |
| Closed-loop phase margin, worst of 8 ranges at zero and full scale | 50 deg min | 72.5 | 77.4 | 60.5 | loop |
| Model against transistors at 0.1 uA on 1 MOhm | 0.2 pp max | 0.0001 | 0.0005 | 0.0006 | model |
| Predicted yield for 1 % from 0.1 to 100 uA at 3.0 V (stretch) | 99 % min | 99.9 | | | model |
| Input noise on 1 MOhm, 0.1 Hz to 1 kHz, from .noise (stretch) | 10 pA max | 8.7 | 6.7 | 12.4 (missed) | noise |
| Offset left by a 3 mV correction after -20 to 85 C (own row) | 0.15 mV max | 0.002 | 0.072 | 0.096 | drift |
| Logic bench failures, unknowns after reset | 0 | 0, 0 | | | logic |
| Logic flow: router violations, setup and hold slack (slow, fast Liberty, 5 % derate) | 0, 0 ns min | 0; 2998.8 / 0.406 ns; 2999.4 / 0.141 ns | | | flow |

The planted faults (tests/faults/) were each caught in the same run: the follower switch driven in
the compare clocks by the model's agreement (the transistors end a code away from the model), the
1 MOhm resistor of nine units by the ratio row and by the model's unit spread, and the inverted
comparator sense by the logic bench (16,056 failed checks).

A range change kicks the sensor node while the new feedback capacitor meets the step of OUT. The
read bench prints the excursion of IIN for every step of its host sequence. At tt it is 46 mV from
1 MOhm to 800 kOhm at 1 uA, 152 mV from 100 kOhm to 50 kOhm at 10 uA and 275 mV from 50 kOhm to
10 kOhm at 20 uA; at slow the last is 398 mV, at fast 169 mV. The host should let about 40 us pass
after a range change before it reads. The off-gate leakage of the range switches into the
resistor ends with OUT 1.4 V below VREF is 0.09 pA at tt and 0.44 pA at fast.

The trim correction is flat over temperature because the input pair is degenerated (see the
review table in doc/design_review.rst), so a part calibrated cold and read hot keeps its offset
within 0.1 mV for a 3 mV correction. The host still holds the sensor current at zero until
CAL_DONE, after every reset.

Run times of the benches in that run, each run on one core while eight ran at once: cal 97 s a run
(150 s at most), read 5 minutes (6.3 at most), loop 2.8 minutes, model 3.8 minutes, trim 39 s,
drift 40 s, noise 10 s, offset 7 s a sample, ratio under 1 s a sample, logic 3 s, flow 73 s. The
targets set for them were 2 minutes for cal and loop, 8 for read and model, 20 s a sample for offset and
ratio, 1 minute for trim and logic and 10 for the flow.

Open items, every one printed by CI, are in signoff/pending: the core's layout and its extracted
runs, the layout fault, the noise stretch row at fast, the model's yield sigmas, the clip current,
the crossings, the logic flow's single RC extraction, the gain calibration and the
datasheet.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the cosimulation model of the logic and runs the whole macro at the typical corner: calibration from power-up, then a read on every range. It prints the table of rows. |
| `make test` | Runs the project's own tests (the model's pytest suite and the logic bench's self-test), then `signoff run` on every configuration in signoff/. It fails on SIGNOFF FAIL or ERROR. |
| `make sim BENCH=loop CORNER=fast` | One bench at one corner while designing. |

The project needs `signoff`, the sign-off command installed on these machines. It builds nothing:
it runs the project's benches at the corners and mismatch samples of the locked limits and judges
every row. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands on the pending list, signoff/pending, which CI prints.

Other tools used where the machine has them: ngspice 45 with d_cosim and Icarus Verilog 13 (the
logic runs inside the analog benches), Yosys and OpenROAD through the stock OpenROAD-flow-scripts,
and Python 3.11 with numpy, scipy and pytest for the model (installed by .ci/run).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block: bias, opamp, trimdac, calsw, core, fbarray, rangesel, lsup, lsdown, and the analog top tia |
| rtl/ | tia_ctrl.sv (reset and range synchronisers, one-hot decode, SAR calibration) and its cosimulation wrapper |
| benches/ | Plain ngspice decks: cal, read, loop, offset, trim, ratio, noise, drift, with shared pin and control includes |
| model/ | The numerical model, its sign-off command bench and its tests |
| scripts/, flow/ | The logic bench and the stock-flow script with its configuration |
| signoff/ | tia.toml (cells, benches, faults), the locked tia.limits.toml, and pending |
| tests/ | The logic testbenches, planted faults (patches) and test inputs |
| doc/ | The review table (design_review.rst) and one note for each design failure (failures/) |
