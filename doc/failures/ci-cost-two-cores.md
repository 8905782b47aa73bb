# CI too costly for a 2-core machine

## What failed

CI on a clean clone of commit 03be60f took 37.6 minutes on 8 cores and 218.6 CPU-minutes (user
plus sys of `bash .ci/run`). CI runs on the submitting machine, which may have only 2 cores, and
there it would pass the 120 minutes after which a run does not land.

## Causes

A run of `signoff run signoff/tia.toml -j 8` on that commit, timed run by run, put most of the
cost in a few places.

| Where | Cost | Cause |
|---|---|---|
| cal, 3 corners and 20 samples, and the model's read | about 100 s a run | ngspice drops trtol from 7 to 1 wherever an XSPICE device sits, here the bridges and the logic: 8,614 time steps where 5,245 give the same figures |
| faults | about a third | follower_phase and nine_units_model reran the model bench at every corner, nine_units the 30-sample ratio row, lsdown_inputs the cal bench at every corner |
| gain, 3 corners and 20 samples | about 100 s a run | an op from nothing for every range, each 1,200 Newton steps of gmin stepping |
| trim, offset, drift, core_offset | 10 to 58 s a run | 20 us transients after an op at a step of 50 ns, where nothing moves |
| make signoff | | both configurations side by side, each given every core |

## Fixes

- The cal and read benches and the model's read set `xtrtol=7`, which restores ngspice's own trtol
  of 7. At tt the cal bench took 62 s against 106 s, with the same residual
  (0.0578139 mV against 0.0578140 mV), code, CAL_DONE time and supply current.
- Each fault is aimed at the shortest run that catches it, with no fault dropped: follower_phase at
  the logic bench, whose sequence check holds the follower to its own clocks; nine_units at a new
  row of our own, ratio_corners (the ratio bench at every corner without mismatch); nine_units_model
  at the model's unit spread on a new short array bench (`run_model.py array`, the model's array
  block run alone); lsdown_inputs at a new comparator bench, lsdown alone with OUT 2 mV either side
  of VREF, which counts two wrong decisions at every corner under the fault.
- The settled transients take steps of up to 1 us (`tran 1u 20u`): trim took 35 s against 58 s and
  offset 7 s against 10.6 s, with the same figures to 1e-6 mV.
- The gain bench is one transient from one op (doc/failures/gain-range-walk-dc.md). It costs about
  what it did, but it no longer loses a sample.
- `make signoff` runs the configurations one after the other, each with every core.

The DAC and its bank diode were not redrawn as fewer devices. Magic extracts every finger of a
multi-finger PCell as a device of its own (the 30-finger second stage extracts as 30 devices), so
only wider fingers would cut the count, and wider bank fingers change the mirror ratio of the trim
step, whose reach has 2.8 % to spare at ff, 3.0 V, -20 C.

CI on a clean clone of commit 890e278 took 20.8 minutes on 8 cores and 146.2 CPU-minutes, with
SIGNOFF PASS on both configurations and the planted faults checked in 93 s. An earlier run (commit
6e3fa9a, with DC walks across the ranges in the gain and ratio benches) took 130 CPU-minutes. The
cal bench, the same deck in both, took 27 minutes summed over its runs there and 33 here, so the
total moves by several minutes with the machine's state. Only 4 CPU-minutes are left under 150, and
the benches of the next parts must be paid for by further cuts.

The next runs, on commits 5bafdbf and da0e168 with the same benches and only documents changed, took
22.9 and 25.7 minutes and 161.9 and 180.6 CPU-minutes, with the same figures and SIGNOFF PASS. The budget is therefore not held with
any margin, and ci-cost stands in signoff/pending with these runs as its recorded attempts. The
largest cost left is the op from the first guess, about 1,200 Newton steps of gmin stepping each:
node sets on every node brought one down to 15 steps at tt, but only with the node voltages of a
solved op, and neither noopiter, another gmin factor nor source stepping helped.

## Pinned to two cores

CI on a clean clone of commit c28ea56, pinned to two cores (`taskset -c 0,1 bash .ci/run`), took
101 minutes and 199 CPU-minutes, past the 80 minutes of the budget on such a machine, with the cal,
gain, ratio and read benches spending 46, 43, 21 and 20 CPU-minutes (as the plan records them,
Architecture of the auto-ranging TIA macro, section Verification; that run was not repeated here). The extracted core was most of
every bench's devices: Magic writes each finger of the core's PCells as a device of its own, 329 MOS
where the schematic has 50, and PSP evaluations set the time of every run.

The benches now simulate the core's extraction with its parallel fingers merged, through signoff's
`extracted` key. `make extract` runs `signoff extract` for Magic's netlist and layout/merge_fingers.py
merges every group of fingers with the same model, length, gate, bulk and pair of source and drain
nets into one device whose w, ng and junction areas are the sums, and keeps every capacitor. signoff
matches the result against the schematic in its LVS and pex checks. Run alone at tt, the decks of
commit c28ea56 took 59 s for cal on the merged core (commit d8ca194) against 90 s on Magic's
netlist, with the same code, CAL_DONE time and supply current and a residual within 1e-6 mV, and
4.1, 12.5, 23.7 and 59 s against 10, 28, 43 and 80 s for offset, ratio, trim and gain. The first
run of it stalled four transients, which dropping the shorted dummies from the merged netlist and
taking the gain bench's op with GAIN_CAL high mended
(doc/failures/merged-core-shorted-dummies.md, doc/failures/gain-bench-gain-cal-edge.md).

The run of commit d8ca194 pinned to two cores took 37.8 minutes and 73.6 CPU-minutes, though four
runs stalled there and ended early. The run of commit b7c2894, with every run to the end and 30 more
ratio samples (doc/failures/ratio-sigma-goal-samples.md), took 35.3 minutes and 69.4
CPU-minutes pinned to two cores and 11.3 minutes on 8 cores, so ci-cost left the pending list.

## Range changes with slow gates

The slow force-gate ramps made every range change last about 100 us, so the read and gain benches
wait longer (read 920 to 1280 us, gain 1262 to 1742 us), and rangestep, calrange and the loop
bench's both-gates cases are new, with a planted fault that reruns rangestep at every corner. The
CI run of commit f367973 pinned to two cores took 70.3 minutes and 131.6 CPU-minutes, against
35.3 and 69.4 for commit b7c2894, with mismatch runs of other seeds on the machine's other six
cores meanwhile. It stays within 80 minutes and 150 CPU-minutes, with 10 minutes of wall time to
spare; the next block that lengthens a transient has to win time back first.
The same commit on all 8 cores took 25.2 minutes and 132.4 CPU-minutes, under the 30 minutes, with
the same figures. The faults' three rangestep runs, the longest of the run, now set its tail.

## A slower host

The run of commit d238f3e pinned to two cores took 71.5 minutes and 133.9 CPU-minutes. Commit
3f32e39, which changed documents only, took 93.8 minutes and 177.8 CPU-minutes pinned the same way
on a fresh clone with the machine otherwise idle, and passed with the same figures in the rows read
against the README (cal, trim, read, calrange, rangestep, noise and flow). Each of the eight deck
benches timed (gain, cal, ratio, read, rangestep, trim, calrange and offset) took 15 to 73 % longer,
from offset (3.1 against 2.7 minutes summed over its runs) and gain (33.0 against 26.1) to cal
(30.6 against 17.7). The decks were the same, so the cause lies in the host. Commit 62a1754, with documents and the
pending list changed, took 90.2 minutes and 168.5 CPU-minutes on the same host, with the same figures. The 8.5 minutes of margin
that d238f3e left are smaller than that spread. No run was cut in that commit, so the miss stands
as ci-cost in signoff/pending. The gain bench is still the largest cost of the run.
