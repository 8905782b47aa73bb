# Plots

Every picture in doc/ is generated, by `make plots`. The pictures of circuit behaviour come from a
fresh run of the benches through `signoff sim`, with the core (opamp, trimdac and calsw) and the feedback
array simulated from their extracted layouts and the other blocks on their schematics. Each bench runs at each corner
in its own run folder under build/plots (read-tt, loop-slow, offset-tt and so on), `JOBS` of them
at a time, and the commit they ran on is written to build/plots/revision.txt and printed at the
end. The pictures themselves carry no commit. A failed run, a missing run folder or a line of
output that cannot be read stops the script before it draws anything. A row that is measured and
misses its limit is printed as a note, and the picture is still drawn. `python3 scripts/plots.py
--draw-only` redraws the pictures from the last complete run without simulating.

| Picture | Generator | What it shows |
|---|---|---|
| core_layout.png | layout/plot.py, from build/gds/core.gds as layout/core.py draws it | The drawn core: the trim DAC's unit array at the top, the op-amp and switch rows below it, and the Metal4 spines that carry the ports on the left |
| fbarray_layout.png | layout/plot.py, from build/gds/fbarray.gds as layout/fbarray.py draws it | The drawn feedback array: the row of 62 rhigh strips (58 units and two dummies at each end) in its substrate ring, with the link channels above and below, under the 17 MIM plates in three rows (10 kOhm at the top) |
| read_error.png | scripts/plots.py, from the `reading:` lines of the read bench at tt, slow and fast | Read error against sensor current, one panel for each corner, at both ends of each of the eight ranges' bands (0.1 to 100 uA) |
| phase_margin.png | scripts/plots.py, from the margins that the loop bench prints for each case at tt, slow and fast | Closed-loop phase margin on each range at zero and at full-scale current, with the 50 degree minimum |
| offset_histogram.png | scripts/plots.py, from the 30 mismatch samples of the offset bench at tt and 3.0 V (the runs of the rows offset_mean and offset_sigma) | Input offset with the trim at mid-code, with its mean and one sigma either side |
| calibration.png | scripts/plots.py, from a copy of the cal bench's run deck at tt with a `wrdata` line added | VOUT, IIN and VREF, IIN - VREF and CAL_DONE from power-up through calibration, against time from the reset release |

The loop bench also holds the row phase_margin_crossing, which would add a run at 3.0 V and -20 C
to each corner. The script names the corner's own supply and temperature with `--at`, so that both
rows share the corner's one run.

`make characterise` runs the benches for the datasheet figures that no row holds and writes them
to doc/characterisation.md (scripts/characterise.py, run folders under build/characterise). It
draws no picture.

Both scripts need matplotlib only for drawing (`python3 -m pip install matplotlib`). CI runs
neither of them.
