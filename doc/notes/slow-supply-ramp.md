# Slow supply ramp

With the supply, iref and itun rising together over 1 ms (startup_slow bench, `make startup_slow`, schematic blocks with the extracted integrator core), pdm is high for 16.1 us at ss_cold, 204.9 us at tt and 272.6 us at ff_hot before the first reversal at the top of the triangle, counted from 0.1 V of supply. On the testbench's 10 us ramp the highest pdm level before the first carrier period is 0.038 to 0.053 V (power_up_hold row).

The slope latch comes up reset and is set as soon as Ithmin exists, at 0.34, 0.29 and 0.23 V of supply (ss_cold, tt, ff_hot). The first rising ramp then does not reach the top of the window until 0.82, 0.70 and 0.60 V. Itri and vtri were not saved in this run, so which block holds the ramp back at low supply was not found. Cause of the output: the output comparator's hold keeps pdm low only until itri_out first exceeds the input copy, which happens early in the first ramp. From then on pdm is the comparison of the slow first ramp with the input copy, so at tt it first rises at 0.42 V and is high for 204.9 us in all before the first reversal. On the 10 us ramp the first ramp starts at 0.61 to 0.81 V and pdm stays below 0.1 V until the first rising slope edge (startup bench of the signoff run).

Fix, not made in this revision: release the output hold at the first reset of the slope latch (the first reversal at the top), not at the first win of itri_out, or hold it with a supply detector. The datasheet states the slow ramp as a limit, and signoff/pending lists it.
