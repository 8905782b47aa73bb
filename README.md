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

RESULTS_TABLE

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
