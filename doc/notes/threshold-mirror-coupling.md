# Charge of the ithmax source coupling onto pbias

The window comparator's ithmax source (xthmax, nine units on pbias) leaves saturation for most of the period. Between two top decisions the itri_high copy sinks less than ithmax, so hmain rises until xthmax carries only the copy's current. xthmax then sits in triode with its drain tracking itri, and the gate-to-channel capacitance of its 72 um2 carries a current onto pbias that follows the ramp. pbias is a unit diode at 0.475 uA, about 75 kohm at low frequency, so every consumer of pbias moves with it, iconst first, and with iconst vconst and the law of the compander.

## What was measured

The figures come from `signoff sim signoff/pdm.toml BENCH --corner tt --schematic` in scratch copies of the project, on the schematic.

| Window comparator variant | bow_up % | bow_down % | reversal_top ns |
|---|---|---|---|
| first-cut window (2/4 units) | 0.78 | -0.87 | 188 |
| ithmax as nine unit pairs in series, half-scale high comparison | -19.8 | -9.4 | 111 |
| every pbias device at 2/16 | -5.46 | 4.09 | 244 |
| every pbias device at 2/8 | -4.97 | 2.46 | 227 |
| every pbias device at 1/8 | -2.74 | 3.71 | 203 |
| 2/8, xthmax gated by an ideal copy of pbias | 5.53 | -1.41 | 200 |
| 2/8, the compander's pbias devices on an ideal copy | -5.37 | 2.56 | 227 |
| first-cut window with a pmos clamp from hmain, gate on nbias | -2.63 | 0.54 | 170 |

With the series ithmax of the second row, a zero-bench run with 0 V sources in the reference gave the pbias diode current 463 to 488 nA over a period while its generator stayed at 475 nA, and vconst moved by 7 mV. The ideal copy for xthmax alone turns the sign of bow_up, so xthmax is one path of the coupling. It is not the only one, because the ramp still bows with both paths taken away (4.26 and -0.96%), and the rest is not yet identified.

The clamp keeps xthmax saturated, but it also keeps high below hmain. At ff_hot the high gain stage then no longer switches cleanly (bow_up -8.7%, reversal figure 0.09 ns on the integrator bench), so the clamp was not kept.

## Where it stands

The ratio group stays at 2/4 units, as in the first cut. Larger units were meant to halve the ratio group's share of the zero-input duty under mismatch, and each of them made the bow worse than the duty gain was worth. The first-cut window at the corners gives bow_up -0.11 and 3.83% and bow_down -2.55 and -0.78% at ss_cold and ff_hot, with reversal_top 209 ns at ss_cold, so the rows ramp_bow_up, ramp_bow_down and reversal_top are not met there. A pbias driven at low impedance, so that no consumer can move it, is the next step.
