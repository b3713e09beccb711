# linlog-pdm-modulator

linlog-pdm-modulator is a subthreshold log-domain pulse-width modulator on IHP SG13G2 for the Class-D output of a hearing-aid chip. It turns a current-mode audio signal into a pulse train near 100 kHz by double-edge natural sampling, runs from a zinc-air rail of 1.0 to 1.32 V over 0 to 70 C, and draws under 40 uA with its bench bias currents. The triangle is made in the log domain: the integrator capacitor holds the compressed voltage vtri, so the window of 0.32 to 4.34 uA (window bench at tt) needs only about 90 mV on the capacitor, and every weak-inversion device keeps its headroom at 1.0 V.

The whole modulator is built at transistor level, the integrator core is drawn and extracted, and a real-number SystemVerilog model of the whole modulator is fitted from block runs at each corner. doc/datasheet.rst is the datasheet: pins, operating conditions with the tolerances of the bias currents and the input source, electrical characteristics over the corners, the main curves, start-up, overload, noise and the known limits of this revision. The design has no synthesised logic (the slope latch and the output stage are transistors in their blocks), so it has no OpenROAD flow and no logic fault.

The integrator core is drawn by layout/pdm_integrator.py, a klayout.db script that places the kit's PCells in rows from the devices of cells/pdm_integrator.spice and routes them on short metal2 stubs, metal3 tracks and metal4 trunks. The 20 pF capacitor is four 57.5 um cap_cmim units, because one MIM device may not exceed 5625 um2. The drawn core is 42758 um2 (signoff run signoff/integrator.toml on this revision, SIGNOFF PASS). Its extracted wiring adds 1308 fF in all, 248 fF of it on vtri (225 fF of that to vss) and 0.06 fF from slope onto vtri (sum of the wiring capacitors of the extracted netlist of the signoff run of signoff/pdm.toml). `make layout` writes the GDS into build/gds, and it is never committed. signoff/pdm.toml simulates the extracted core in every row, and signoff/integrator.toml holds the carrier row on it with DRC and LVS.

## Blocks

```
 iref ──► pdm_window_comparator ──slope, slope_b──► pdm_integrator ◄── itun (PTAT)
          ratio group 0.7:2:5:9.29                  │ vtri      ▲ vconst
          slope latch, reset dominant                ▼           │
             ▲ itri_high  ▲ itri_low    iconst ──► pdm_compander: compressor, expander,
             └────────────┴───────────────────────  vref follower, Itri copies
                   │ ibias                           │ itri_out
                   ▼                                 ▼
 iin ──► pdm_input_amplifier ─────iin_copy─────► pdm_output_comparator ──► pdm, pdm_b
```

| Block | File | Function |
|---|---|---|
| pdm_compander | cells/pdm_compander.spice | weak-inversion compressor (Iconst to vconst) and expander (vtri to Itri), vref follower, PMOS copies of Itri |
| pdm_integrator | cells/pdm_integrator.spice | weak-inversion transconductor pair on a 20 pF cap_cmim, slope reversed by steering drain currents, over-range sink |
| pdm_window_comparator | cells/pdm_window_comparator.spice | bias reference and ratio group, comparisons of Itri with Ithmin and Ithmax, slope latch |
| pdm_input_amplifier | cells/pdm_input_amplifier.spice | shunt-feedback transresistance amplifier that holds iin and copies ibias plus the input |
| pdm_output_comparator | cells/pdm_output_comparator.spice | current comparison of itri_out with iin_copy, outputs to logic levels |
| pdm_modulator | cells/pdm_modulator.spice | top level, with estimated wire loads on the nets between the blocks |

The ports, currents and budgets follow the architecture document, PDM modulator architecture. A positive current into iin raises the duty. The output pdm drives a kit buffer (sg13g2_buf_4).

## Model

model/pdm_modulator.sv models the whole modulator with real-valued currents and the ports of pdm_modulator, for Icarus Verilog. Its state is the compressed voltage of the integrator capacitor. Each ramp is played back from the closed-loop integrator trace, finely sampled after each reversal, and the measured compander transfer turns it into itri_out. The window thresholds with td_high and td_low, the over-range return, the slope latch with its reset-dominant power-up, the input amplifier's transfer and the output comparison with td_rise and td_fall at five input levels, behind an inertial delay that drops a pulse shorter than the comparator's delay, complete it. doc/model.rst describes the model, its parameter file, its run driver and its self-checking bench. `make model_sweeps` runs the model's datasheet sweeps (THD against amplitude, the spectrum of the pulse train and the duty against static input) from the parameter files of the signoff run in RUN.

The model bench (`model` in signoff/pdm.toml, scripts/model_bench.py) is one command bench. At its corner it runs the block benches that the model reads (compander, integrator, window, output comparator, amplifier) through the corner's models and the same netlists as every other bench, and scripts/model_fit.py writes the parameter file into the run folder. It then runs the model in Icarus, a 1 kHz tone at 3.2 uApp over ten tone periods and three static inputs (-1.6, 0 and +1.6 uA), and one whole-modulator transistor run from a preset start that steps the input through 0, -1.6 and +1.6 uA. It prints the model's THD (the per-period fit of scripts/pwm.py) with h2, h3 and h5, the THD of the exact spectrum of the model's pulse train (thd_exact_pct), the magnitude of the difference between the model's and the transistors' duty-versus-input gain, and the zero-input duty and carrier of both. The model carries the noise that scripts/noise.py estimates, as seeded timing errors at the four events of a period and a seeded in-band current at the input, and dr_db is the dynamic range from the spectrum of the model's pulse train (the idle channel over 60 ms against a full-scale sine over 20 ms), with the estimate's own dr_analytic_db beside it. ngspice has no periodic noise analysis, so the noise is an estimate from .noise at frozen operating points (design note on the noise estimate). No parameter file is committed except tests/cases/model_tt.params, which was recorded at tt for the self-checking bench and says so.

## Results

The figures come from one `signoff run signoff/pdm.toml` on this revision (build/signoff/pdm, 8 cores, with the datasheet's sweeps running beside it), with the extracted integrator core and the other blocks on the schematic, with junction areas, simulated in ngspice 45 with the kit's models. It ended SIGNOFF OPEN: every row is met except the stretch row dynamic_range and the project's row full_scale_peaks at ss_cold, both listed in signoff/pending, and both planted faults in it were caught. `.ci/run` on a clean clone of this design with an empty HOME repeated it with the same figures (exit 0 in 29 min 34 s on 8 cores, 364 tests). The rows whose bench is model come from the real-number model in Icarus, fitted from block runs at the same corner in the same run. The corners are tt (1.2 V, 27 C), ss_cold (slow, 1.0 V, 0 C) and ff_hot (fast, 1.32 V, 70 C).

| Row | Limit | ss_cold | tt | ff_hot | Bench | State |
|---|---|---|---|---|---|---|
| carrier | 75 to 125 kHz | 81.4 | 93.0 | 99.4 | zero | met |
| duty_zero | 48 to 52% | 51.32 | 50.28 | 49.29 | zero | met |
| duty_mismatch | sigma at most 1 pp |  | 0.751 |  | zero, 30 samples | met |
| step_negative | at most 15% | 13.53 | 13.86 | 13.90 | steps | met |
| step_positive | at least 85% | 89.61 | 87.31 | 85.68 | steps | met |
| missing_pulses | 0 | 0 | 0 | 0 | steps | met |
| supply_current | at most 40 uA |  | 33.5 |  | zero | met |
| tone_thd | at most 3% |  | 0.48 |  | tone | met |
| startup | at most 100 us | 40.2 | 32.7 | 27.4 | startup | met |
| amplifier_margin | at least 45 degrees | 63.9 | 65.3 | 62.7 | amplifier_loop | met |
| follower_margin | at least 45 degrees | 59.5 | 55.4 | 55.5 | follower_loop | met |
| thd | at most 3% | 0.30 | 0.31 | 0.50 | model | met |
| model_gain | at most 10% | 0.95 | 0.57 | 0.69 | model against transistors | met |
| thd_low (stretch) | at most 1% | 0.30 | 0.31 | 0.50 | model | met |
| dynamic_range (stretch) | at least 70 dB | 51.5 | 50.2 | 50.4 | model, noise carried by the model | not met, in signoff/pending |

The model bench prints, beside its rows, the model's and the transistors' figures at the same corner. The model's THD comes from ten periods of the 1 kHz tone at 3.2 uApp by the per-period fit of scripts/pwm.py, with the exact spectrum of its pulse train beside it (thd_exact_pct: 0.27, 0.29 and 0.48% at ss_cold, tt and ff_hot); the tone bench's comes from one period on transistors. Harmonics are in percent of duty.

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| zero-input duty, model / transistors (%) | 49.23 / 51.32 | 48.77 / 50.29 | 48.18 / 49.30 |
| carrier, model / transistors (kHz) | 81.7 / 81.4 | 93.4 / 93.0 | 99.9 / 99.4 |
| duty at -1.6 uA, model / transistors (%) | 11.48 / 13.04 | 12.30 / 13.61 | 12.84 / 13.84 |
| duty at +1.6 uA, model / transistors (%) | 87.35 / 89.64 | 85.59 / 87.32 | 84.20 / 85.70 |
| gain, model / transistors (%/uA) | 23.71 / 23.94 | 22.90 / 23.03 | 22.30 / 22.45 |
| h2, h3, h5 of the model (%) | 0.108, 0.023, 0.011 | 0.099, 0.019, 0.026 | 0.162, 0.008, 0.071 |
| h2, h3, h5 of the tone bench (%) | | 0.170, 0.012, 0.033 | |

The model's gain is within 1% of the transistors' at every corner, but its zero-input duty lies 1.1 to 2.1 points below theirs, so model_gain holds the gain and duty_zero holds the transistors. The transistors' duty at ±1.6 uA comes from the model bench's preset-start run, which steps the input, so it differs slightly from the steps bench's. dr_db is the dynamic range from the spectrum of the model's pulse train, which carries the noise that scripts/noise.py estimates from .noise at frozen operating points (ngspice has no periodic noise analysis); dr_analytic_db, the estimate's own figure, gives 51.7, 50.3 and 50.2 dB. The top reversal and the two output crossings carry most of it, and the shot floor of the compared currents alone gives 63.6, 62.3 and 62.7 dB (noise budget by events). The model bench took about 6 minutes a corner in that run.

The project's own rows hold the block benches and the whole modulator to the budgets of the plan.

| Row | Limit | ss_cold | tt | ff_hot | Bench | State |
|---|---|---|---|---|---|---|
| full_scale_peaks | 0 periods | 10 | 0 | 0 | full_scale | not met at ss_cold, in signoff/pending |
| compressor_headroom | at least 0 mV | 56.6 | 68.1 | 81.2 | compander | met |
| expander_headroom | at least 0 mV | 54.6 | 75.3 | 97.9 | compander | met |
| bow | -2 to 2% | 1.24 | 0.84 | 0.43 | compander | met |
| reversal_top | at most 200 ns | 113.6 | 103.4 | 93.0 | integrator | met |
| ramp_bow_up | -2 to 2% | 1.97 | 1.41 | 0.57 | integrator | met |
| ramp_bow_down | -2 to 2% | 0.09 | 0.84 | 1.36 | integrator | met |
| window_delay_high | at most 200 ns | 91.4 | 84.6 | 84.9 | window | met |
| window_delay_low | at most 200 ns | 111.0 | 112.8 | 116.6 | window | met |
| latch_power_up | 1 | 1 | 1 | 1 | window | met |
| power_up_hold | at most 0.1 V | 0.053 | 0.038 | 0.051 | startup | met |
| output_skew | at most 25 ns | 9.0 | 3.3 | 19.6 | output_comparator | met |
| amplifier_offset | -6 to 6 nA | -0.48 | 0.67 | 3.09 | amplifier | met |
| carrier_margin | 77.3 to 121.2 kHz | 81.4 | 93.0 | 99.4 | zero | met |
| supply_current_corners | at most 40 uA | 32.0 | 33.5 | 34.9 | zero | met |
| supply_current_target | at most 34 uA |  | 33.5 |  | zero | met |
| supply_current_mismatch | every sample at most 40 uA |  | 31.3 to 35.6 |  | zero, 30 samples | met |
| duty_mismatch_margin | sigma at most 0.85 pp |  | 0.751 |  | zero, 30 samples | met |
| carrier_mismatch | sigma/mean at most 0.03 |  | 0.0260 |  | zero, 30 samples | met |
| tone_thd_target | at most 1% |  | 0.48 |  | tone | met |

The datasheet's temperature sweep (`make temperature`, outside CI) found one point outside the specification that no signoff corner holds: at the slow process, 1.0 V and 70 C the carrier is 74.5 kHz, below 75 kHz, because the carrier now falls by 8.5 to 8.9% from 0 to 70 C; signoff/pending lists it (design note on the carrier at the slow process, 1.0 V and 70 C).

full_scale_peaks counts the carrier periods without a whole pulse and gap at static inputs of -2.0 and +2.0 uA, the peaks of the 4 uApp full scale. At ss_cold +2.0 uA leaves no gap in 10 of 20 periods; -2.0 uA keeps a 3.9% pulse there, and at tt and ff_hot both peaks keep a pulse and a gap (design note on the pulses lost at the full-scale peaks). power_up_hold is the highest level of pdm from the start of the supply ramp to the first rising slope edge: the output comparator holds pdm low from power-up until itri_out first wins. The crossings of the ranges (`make crossings`) and the split of the supply current and of the duty under mismatch by block were not run on this revision; the documents Crossings of the ranges and Mismatch and supply current in doc/ keep them for an earlier revision, each naming its run.

## Curves

![Duty against input](doc/plots/transfer.png)

![Carrier and duty against the supply](doc/plots/supply.png)

![Integrator core](doc/plots/integrator_layout.png)

The first plot is the duty against a static input, from the zero bench at each corner with the extracted integrator core (points, `make transfer`) and from the model fitted in the signoff run (lines, `make model_sweeps`). The second is the carrier and the zero-input duty against the supply at each corner's process and temperature (`make supply`). The datasheet holds these and the other curves (THD against amplitude, the spectrum of pdm, temperature, the triangle, the tone bench and the slow supply ramp). `make datasheet` draws them all into doc/plots, and writes the generated tables of the datasheet, from the datasheet's sweeps in build/datasheet and the signoff run in RUN (scripts/datasheet.py and scripts/plots.py), and draws the integrator core from `make layout` with layout/snapshot.py.

## Use

signoff is a tool that this project needs: it runs the benches at every corner and holds each figure to the specification. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only items that signoff/pending lists. The project also needs ngspice 45, the IHP SG13G2 0.3.0 kit under $PDK_ROOT, Icarus Verilog 13 (iverilog and vvp), KLayout, make, and Python 3 with NumPy and pytest. `make datasheet` needs Matplotlib as well.

```
make sim     # the main job: the zero-input bench at tt, with carrier, duty and supply current
make test    # the scripts' and the model's tests, the layout rule scripts, signoff run on each configuration, then signoff/pending
```

`make model` runs the model's self-checking bench on the recorded tt parameter file; `make test` runs it too, among the tests in tests/.

`make sweeps` runs the datasheet's sweeps outside CI (`make bias`, `source`, `supply`, `temperature`, `transfer`, `startup_slow`, `overload` and `model_sweeps`, on benches/datasheet.toml at ss_cold, tt and ff_hot, into build/datasheet). They take about an hour on 8 cores, and `make datasheet` then writes the datasheet's plots and generated tables. The datasheet lists each target's runs.

`make noise_check` checks the noise estimate on transistors at its largest single device, outside CI. It runs the estimate with that device's share (benches/noise_check.toml), then the zero-input bench for 700 us at tt with and without a seeded noise current across the device, and prints the measured spread of the per-period duty beside the estimate's (scripts/noise_check.py). It takes about 12 minutes on two threads, and the noise budget by events records its figures.

`make crossings` runs the block benches, zero and steps at the crossings of the ranges (benches/crossings.toml), outside CI. `make rules` measures LU.b and the wide-metal spacing rules on the drawn core with scripts/layout_rules.py. Both layout steps need KLayout and the KLAYOUT_PATH of the kit, which the Makefile sets from $PDK_ROOT.

.ci/run installs what the tests use and runs `make sim`, then `make test`.

Three faults are planted by signoff's fault check, each a patch in tests/faults that is applied to a copy of the project. ibias_six_units (the quiescent bias drawn with six units) must fail the duty_zero row, and itri_out_wire_25p (the top level's wire load on itri_out typed as 25p) must fail the model_gain row, both in signoff/pdm.toml. integrating_cap_drawn_short (every capacitor unit drawn at half its area) must fail LVS in signoff/integrator.toml, where it is caught most cheaply.

## Files

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block, and the top level |
| benches | ngspice decks of the whole modulator (zero, steps, tone, startup, and the datasheet's startup_slow and overload) and of each block, the loop-gain benches, the model bench's transistor run (model_steps.cir), the noise decks and the noise cross-check (noise_check.sp), and the configurations of the crossings and the datasheet's sweeps |
| scripts | pwm.py (duty, missing pulses, THD from the duty of each carrier period, its spread, overload and recovery), loop_gain.py (phase margin over a sweep of operating points), model_bench.py, model_fit.py, model_params.py and model_sim.py (the model bench, its fit, its parameter file and its Icarus runs), spectrum.py (the exact spectrum of a pulse train, with its THD and band power), noise.py (the noise estimate), noise_check.py (its cross-check on transistors), layout_rules.py (LU.b and wide-metal spacing), model_sweep.py (the model's datasheet sweeps), datasheet.py and plots.py (the datasheet's plots and generated tables) |
| model | pdm_modulator.sv, the real-number model, with its run driver and its self-checking bench |
| layout | pdm_integrator.py, the drawn integrator core, and snapshot.py for its picture (doc/plots/integrator_layout.png) |
| signoff | pdm.toml, integrator.toml, the locked limits, and the pending list |
| tests | tests of the measurement scripts, their input cases, and the planted faults |
| doc | the datasheet and its plots, the design review table, the model, the crossings, the mismatch and supply split, the noise budget by events, and the notes on design failures |
