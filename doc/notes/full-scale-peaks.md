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
