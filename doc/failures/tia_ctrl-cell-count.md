# tia_ctrl is twice the planned cell count

The plan gave the control logic about 60 cells. Synthesis in the stock flow (scripts/flow.sh, ihp-sg13g2) gave 133 cells, 44 of them flip-flops, and 194 instances after placement, clock tree and port buffering.

Cause: every output is registered so that no glitch reaches the level shifters, which alone takes 29 flip-flops. The reset and range synchronisers add 8, the step counter 4 and the previous range 3. The estimate had counted the decode and sequencing logic but not the output registers.

Fix: none in the logic, since the registered outputs are required. The range synchroniser lost its reset (nothing reads it before cal_done), which saved two cells. The cell area is 3,490 um2 after placement, well inside the 8,000 um2 planned for shifters and logic, so the area budget still holds.
