# Slow supply ramp

With the supply, iref and itun rising together over 1 ms (startup_slow bench, `make startup_slow`, schematic blocks with the extracted integrator core), pdm is high for 16.1 us at ss_cold, 204.9 us at tt and 272.6 us at ff_hot before the first reversal at the top of the triangle, counted from 0.1 V of supply. On the testbench's 10 us ramp the highest pdm level before the first carrier period is 0.038 to 0.053 V (power_up_hold row).

The slope latch comes up reset and is set as soon as Ithmin exists, at 0.34, 0.29 and 0.23 V of supply. The first rising ramp then stalls, because the integrator and the compander have no headroom at that supply, and the first reversal at the top only comes at 0.82, 0.70 and 0.60 V. The output comparator's hold keeps pdm low only until itri_out first exceeds the input copy, which happens early in the stalled ramp. From then on pdm is the comparison of the stalled Itri with the quiescent bias, so at tt it sits high from 0.42 V for 167 us, and at ff_hot from 0.1 V. On a 10 us ramp the stall is over before the supply is up, so the hold is enough there.

Fix, not made in this revision: release the output hold at the first reset of the slope latch (the first reversal at the top), not at the first win of itri_out, or hold it with a supply detector. The datasheet states the slow ramp as a limit, and signoff/pending lists it.
