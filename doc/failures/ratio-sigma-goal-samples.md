# Ratio sigma goal missed on a 30-sample draw

## What failed

Once the core's extraction was merged, the mismatch draws of every later device moved, those of the
feedback array's units among them. In the next run of `signoff run signoff/tia.toml` (8 cores, commit
5b1612e), the ratio run's 30 samples gave a sigma of 0.099 %, so the goal
ratio_sigma_predicted_over_measured read 0.1345 / 0.099 = 1.36 against its window of 0.7 to 1.3.
The rows themselves held (ratio, mean and 3 sigma -0.30 to 0.29 %).

## Cause

The model's prediction is not off. The sigma of 30 samples has a standard error of about 13 %
(1 / sqrt(2 x 29)), so a window of 30 % either side is only 2.3 standard errors wide and fails a
right prediction on about one draw in twenty. On the merged core, the 30-sample sigma read 0.140,
0.149 and 0.143 % on seeds 2, 3 and 4, and the earlier netlist gave 0.111 to 0.159 % over five
seeds, around the predicted 0.1345 %.

## Fix

The own row ratio_sigma, which the goal divides by, takes 60 samples. The locked row ratio keeps its
30, which are the first 30 of the 60, and the limits of the row and the goal are unchanged. The
standard error falls to 9 %, so the window is 3.3 of them wide. With 60 samples the sigma read
0.117 % on the project's own seed (goal 1.15) and 0.115, 0.122, 0.136 and 0.131 % on seeds 1 to 4
(goal 1.17 to 0.99). The 30 more runs of the ratio
bench cost about 6 CPU-minutes.
