# Scatter of the model's dynamic range

The first test of the model's input noise ran the ideal parameter file (tests/cases/model_ideal.params) with 200 pA/rtHz at the input and compared the idle channel's power from 100 Hz to 8 kHz, over a 20 ms record, with the expected 0.3 V/uA times the density, squared, over 7.9 kHz. It read 1.22 times that at seed 3 and failed its 20% tolerance. Seeds 1 to 4 gave 1.09, 0.70, 1.22 and 1.01.

Cause: the estimate, not the model. The model's output tracks its input exactly. The input current that the run driver made for seeds 2 and 3, windowed with the same Blackman-Harris window over the same 20 ms, held 0.703 and 1.22 times the set density in the band, against 0.700 and 1.221 at the output. Its density over the whole 20 ms without a window was 0.90 to 1.09 times the set value for seeds 1 to 8. The window weights the middle of the record, and 158 bins of 50 Hz then scatter by 14% rms, as 200 records of white Gaussian noise through the same window and band showed in NumPy.

Fix: the test now reads the input noise from 100 Hz to 20 kHz, through the run driver's 30 kHz Butterworth, where the scatter is smaller. The model bench keeps its band of 100 Hz to 8 kHz, because that is the band of the dynamic range.

The same scatter showed in the model bench at ss_cold. Its dr_db was 46.76 dB with a SplitMix64 and Box-Muller generator, which a first cut of the model used, and 48.66 dB with `$dist_normal`, with the same noise sizes, which were converted from the terms of the noise estimate by the formulas of tests/cases/noise_tt.figures, because the estimate did not print them yet (`signoff sim signoff/pdm.toml model --corner ss_cold`, schematic blocks with the extracted integrator core). The idle channel over 20 ms at those sizes gave 1.70 to 2.71 mV² for seeds 1 to 6, and seed 1, the bench's, was the lowest. The bench now runs the idle channel for 60 ms, which gave 2.60 to 3.05 mV² for seeds 1 to 4, a scatter of about 6% (0.3 dB). The full-scale run keeps 20 ms, because its tone is read on one bin and hardly scatters. The longer idle run costs about 22 s of the bench at ss_cold. Its seeds stay fixed, so the figure repeats exactly.

The runs were the model alone in Icarus, with no circuit simulation:

```
vvp -n run.vvp +params=tests/cases/model_ideal.params +out=pdm.txt +stop_s=20.12e-3 +preset=1 +noise_input_pa_rthz=200 +seed=N
```
