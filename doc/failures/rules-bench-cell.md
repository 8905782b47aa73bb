# Core sign-off: the rules bench named no cell

## What failed

The first CI run on a clean clone of commit 7b09414 ended `signoff run signoff/core.toml` in SIGNOFF FAIL: the spec check gave "bench rules needs cell, the cell that it measures" for the five rows of our own rule script, and the make target stopped before signoff/tia.toml ran. DRC, LVS, the extraction, the offset rows and the layout fault had passed.

## Cause

The rules bench was a command bench with no cell, so signoff could not tell which circuit its figures belong to. A command bench that names a cell must also read the sign-off netlist ($SIGNOFF_NETLIST), which the script did not.

## Fix

The bench names the core, and the script reads the netlist: with --netlist it counts the ports of the core's subcircuit that have no text on a metal label layer of the top cell, sitting on that metal. The count is held at zero by the row rules_port_labels, and tests/layout/test_rules.py checks a labelled cell, a missing label, a label 10 nm off its metal, and a netlist without the cell or no netlist at all, which must fail. `signoff run signoff/core.toml` then ended SIGNOFF PASS.
