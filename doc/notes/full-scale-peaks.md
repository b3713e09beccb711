# Pulses lost at the full-scale peaks

A static input of -2.0 uA, the peak of the 4 uApp full scale, gives no pulse at any corner, and +2.0 uA gives no gap at ss_cold and tt (zero bench, `make transfer`, schematic blocks with the extracted integrator core). The slope of the transfer from 1.2 to 1.6 uA puts the duty there at about 1.5% (tt and ff_hot) and 0.8% (ss_cold) of a 10 us period, so the pulses that are lost would be 140 to 160 ns wide, and at ss_cold +2.0 uA lies past the top of the window.

The output comparator takes 245 to 343 ns to respond at tt (td_rise and td_fall of the output comparator bench in the signoff run), longer than these pulses. The decision node was not probed for a pulse that short, so this is the likely cause and not a shown one. The window's span was sized for the full scale with the comparators' overshoot (PDM modulator architecture, section Currents), which leaves no room for a minimum pulse width.

Fix, not made in this revision: widen the thresholds' span so that the full-scale peak stays about 2% of a period inside the window, or speed up the output comparison at low overdrive. The datasheet states the clipping as a limit, and signoff/pending lists it.

## Budget for a wider span

The budget below is worked from the zero and steps benches with the threshold dumps and the cascoded vtri sink (note "Threshold dumps and the integrator's sink"), extrapolated linearly from ±1.6 uA. It has not been checked by a run at ±2.0 uA. A span wider by the factor s divides the duty gain by s. The shortest pulse and gap that the output comparison keeps is taken as 3% of the period (245 to 343 ns against periods of 8.7 to 12.3 us).

| Corner | Zero-input duty (%) | Gain below zero, above zero (%/uA) | Duty at -2.0 and +2.0 uA, s = 1 (%) | s for ±1.6 uA rows | s for 3% at ±2.0 uA |
|---|---|---|---|---|---|
| ss_cold | 51.71 | 25.1, 25.1 | 1.5, 101.9 | at most 1.094 | at least 1.108 |
| tt | 50.18 | 23.8, 24.1 | 2.6, 98.4 | at most 1.107 | at least 1.029 |
| ff_hot | 48.82 | 22.9, 23.6 | 3.0, 96.0 | at most 1.044 | at least 1.0 |

The span alone cannot meet both ends. ss_cold needs at least 1.108 for the gap at +2.0 uA, because its zero-input duty sits 1.7 points high, while ff_hot allows at most 1.044 for step_positive, because its zero-input duty sits 1.2 points low. Even with the duty centred, ss_cold's gain of 25.1 %/uA spreads ±2.0 uA over 100.4 points, so 3% at both ends needs s of at least 1.068. At s = 1.07 the zero-input duty must lie between 49.9 and 50.1% at ss_cold and above 49.7% at ff_hot. The span can therefore only be widened together with a zero-input duty held within a few tenths of a point of 50% at every corner, or with an output comparison that keeps pulses well below 3% of the period.

## Attempt 1: a faster output comparison

The output comparator was made faster at low overdrive without more current in its comparison: the itri_out diode and its copy in 2/5 segments in place of 4/10 (the same w/l at a quarter of the gate area, whose capacitance over the diode's gm was a pole near 140 ns at the bottom of the window), the shunt at 350 um in place of 700 um (33 fF less on compare), the clamps at 0.5/0.5, the cascode bias at a quarter unit into a 0.15/10 diode, the tail at one unit, the senses at 1/1 and the output mirror at 0.5/4 (td_fall ran 20 ns longer than td_rise at ff_hot with 0.5/2 and 1/2). Schematic blocks with the extracted integrator core, with the vb filter of the note "Filter on the vref follower's reference" in:

```
signoff sim signoff/pdm.toml full_scale output_comparator --corner ss_cold,ff_hot,tt --samples 0 -j 2
```

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| td_rise, -1.6 to +1.6 uA (ns) | 155 to 127 | 150 to 122 | 147 to 122 |
| td_fall, -1.6 to +1.6 uA (ns) | 147 to 127 | 150 to 127 | 163 to 134 |
| output_skew (ns) | 7.8 | 5.2 | 15.5 |
| block supply current (uA) | 4.36 | 4.45 | 4.64 |
| duty at -2.0 uA (%) | 0.000 | 0.53 | 1.44 |
| duty at +2.0 uA (%) | 100 | 100 | 98.17 |
| periods without a whole pulse and gap | 22 of 22 | 13 of 26 | 0 of 28 |

The comparison now keeps a 53 ns pulse at tt, so the delay was not what lost the pulses at ss_cold and at the top at tt: there the triangle did not pass the input at all. The closed-loop integrator trace of the model bench at tt on the design before the span change (the slope mirror at 4/2 units, without the vb filter) ran from 0.317 to 4.357 uA about its middle of 2.375 uA, so +2.0 uA (4.375 uA) lay above its top.

## Attempt 2: the span 7.3% wider

ithmin is now 0.7 of a unit (a pair of units in series and a stack of five) and ithmax 9.29 units (a stack of seven added to the half-scale source), so the span is 7.3% wider about the same middle and the zero-input duty stays where it was. Same configuration and command, with the steps and zero benches:

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| duty at -2.0 uA (%) | 4.32 | 5.11 | 5.46 |
| duty at +2.0 uA (%) | 100 | 96.92 | 94.81 |
| periods without a whole pulse and gap | 10 of 21 | 0 of 24 | 0 of 26 |
| step_negative (%), at most 15 | 13.52 | 13.74 | 13.68 |
| step_positive (%), at least 85 | 89.67 | 87.34 | 85.65 |
| duty_zero (%) | 51.38 | 50.31 | 49.27 |
| carrier (kHz) | 81.6 | 93.3 | 99.7 |

Both peaks now keep a pulse and a gap at tt and ff_hot. At ss_cold the linear extrapolation from ±1.6 uA puts +2.0 uA at 99.2%, a gap of about 100 ns, and the bench finds none in 10 of 21 periods. At -2.0 uA the same corner keeps a 4.3% pulse, so the top of the window is the short side: the zero-input duty at ss_cold is 1.4 points above 50% and 2.1 points above ff_hot's. A wider span would give ss_cold its gap, but step_positive at ff_hot, 0.65 points above its limit, falls by about 0.4 points for each further 1% of span. The full scale therefore needs the zero-input duty's spread over the corners narrowed first (its process part is about 1.9 points from ss to ff, its temperature and supply parts about 0.6 points each, datasheet, Carrier and duty against supply and temperature), and that was not traced in this revision. The project row full_scale_peaks holds the figure at every corner and stays in signoff/pending at ss_cold.

## This revision

The 2/5 segments of the itri_out diode and copy were put back to 4/10, because they doubled the output comparator's share of the duty under mismatch (note "Mismatch rows after the wider span and the faster output comparison"); the other changes of attempt 1 stay. The signoff run of this revision (`signoff run signoff/pdm.toml`, schematic blocks with the extracted integrator core) gives:

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| duty at -2.0 uA (%) | 3.90 | 4.60 | 4.71 |
| duty at +2.0 uA (%) | 100 | 96.86 | 94.83 |
| full_scale_peaks, periods without a whole pulse and gap | 10 of 20 | 0 of 24 | 0 of 26 |
| output_skew (ns), at most 25 | 9.0 | 3.3 | 19.6 |

The crossing ff_hot_passive_slow, at which the output comparator's skew once reached 48.7 ns (note "Output comparator: edge asymmetry"), was not run on this comparator (`make crossings`, outside CI).
