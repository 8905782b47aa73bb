# Core layout: tie ring Metal1 notches and bare via landings

## What failed

The first full drawing of the core failed the kit's DRC run by `signoff run signoff/core.toml --only drc,lvs` with 220 M1.b markers (Metal1 space 0.18 um) on the well tie rings, and two each of M1.d, M3.d and M4.d (minimum area) at the Miller capacitor's two terminals. LVS matched.

## Cause

Each ring was four ntap1 or ptap1 strips, each with its own Metal1 inset 0.08 um from its diffusion, so where a side strip met the bottom or top strip the two Metal1 pieces stood 0.16 um apart. At the capacitor, the stacked via from Metal2 up to Metal5 left Metal3 and Metal4 pads of 0.29 x 0.2 um, and the row code put a Metal1-to-Metal2 via under every terminal, so a lone Metal1 pad sat under each capacitor stub.

## Fix

The ring's Metal1 is drawn as four overlapping boxes through the corners, the capacitor's terminals start on Metal2 with no Metal1 via, and their Metal3 and Metal4 landings are 0.6 um squares. The same run is clean.
