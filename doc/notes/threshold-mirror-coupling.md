# Charge of the ithmax source coupling onto pbias

The window comparator's ithmax source (xthmax, nine units on pbias) leaves saturation for most of the period. Between two top decisions the itri_high copy sinks less than ithmax, so hmain rises until xthmax carries only the copy's current. xthmax then sits in triode with its drain tracking itri, and the gate-to-channel capacitance of its 72 um2 carries a current onto pbias that follows the ramp. pbias is a unit diode at 0.475 uA, about 75 kohm at low frequency, so every consumer of pbias moves with it, iconst first, and with iconst vconst and the law of the compander.

## What was measured

The figures come from the integrator bench, `signoff sim signoff/pdm.toml integrator --corner CORNER` in scratch copies of the project, with `--schematic` for the rows marked schematic. The rows marked extracted use the extracted integrator core, and the other blocks are schematics. Of the first-cut rows at this revision, only tt was rerun here. The ss_cold and ff_hot rows are the figures recorded before this work.

| Window comparator variant | Corner, core | bow_up % | bow_down % | reversal_top ns |
|---|---|---|---|---|
| first-cut window (2/4 units) | tt, schematic | 0.78 | -0.87 | 188 |
| ithmax as nine unit pairs in series, half-scale high comparison | tt, schematic | -19.8 | -9.4 | 111 |
| every pbias device at 2/16 | tt, schematic | -5.46 | 4.09 | 244 |
| every pbias device at 2/8 | tt, schematic | -4.97 | 2.46 | 227 |
| every pbias device at 1/8 | tt, schematic | -2.74 | 3.71 | 203 |
| 2/8, xthmax gated by an ideal copy of pbias | tt, schematic | 5.53 | -1.41 | 200 |
| 2/8, the compander's pbias devices on an ideal copy | tt, schematic | -5.37 | 2.56 | 227 |
| first-cut window with a pmos clamp from hmain, gate on nbias | tt, schematic | -2.63 | 0.54 | 170 |
| first cut at this revision | tt, extracted | 1.23 | -2.77 | 188.7 |
| first cut at this revision | ss_cold, extracted | 0.83 | -3.73 | 212.7 |
| first cut at this revision | ff_hot, extracted | 5.13 | -3.22 | 172.7 |
| xthmin, xbias and xthmax on a diode of their own, 1/8 units, xconst left on pbias | tt, extracted | 1.48 | -4.63 | 191.8 |
| itri_high receivers 8/8 | tt, extracted | 1.12 | -3.08 | 195.9 |
| xhin 0.6/0.2 with a one-unit pull-up | tt, extracted | 1.20 | -2.33 | 213.3 |
| xthmin and xbias as parallel pairs of series units | tt, extracted | 0.61 | -1.94 | 180.6 |
| the same | ss_cold, extracted | 0.52 | -2.83 | 196.4 |
| the same | ff_hot, extracted | 4.95 | -2.44 | 150.8 |
| the same with xhin 0.6/0.2 and a one-unit pull-up | tt, extracted | 0.60 | -1.50 | 199.7 |
| the same with 8/8 receivers as well | tt, extracted | 0.49 | -1.70 | 208.4 |
| series-pair xthmin and xbias, 8/8 receivers (kept) | tt, extracted | 0.51 | -2.19 | 175.6 |
| the same (kept) | ss_cold, extracted | 0.49 | -2.92 | 203.2 |
| the same (kept) | ff_hot, extracted | 4.87 | -2.77 | 148.9 |
| kept, with a 10/10 PMOS capacitor from pbias to vdd | tt, extracted | 0.24 | -1.76 | 169.4 |
| the same | ff_hot, extracted | 5.33 | -2.43 | 135.5 |
| kept, 10/10 receivers and a 10/10 capacitor | tt, extracted | 0.12 | -1.88 | 163.9 |
| kept, 10/10 receivers and a 20/10 capacitor (two fingers) | tt, extracted | 0.16 | -1.68 | 159.4 |
| the same | ss_cold, extracted | -0.18 | -2.09 | 174.4 |
| the same | ff_hot, extracted | 5.91 | -2.46 | 125.1 |

With the series ithmax of the second row, a zero-bench run with 0 V sources in the reference gave the pbias diode current 463 to 488 nA over a period while its generator stayed at 475 nA, and vconst moved by 7 mV. The ideal copy for xthmax alone turns the sign of bow_up, so xthmax is one path of the coupling. It is not the only one, because the ramp still bows with both paths taken away (4.26 and -0.96%), and the rest is not yet identified.

The clamp keeps xthmax saturated, but it also keeps high below hmain. At ff_hot the high gain stage then no longer switches cleanly (bow_up -8.7%, reversal figure 0.09 ns on the integrator bench), so the clamp was not kept.

## Duty under mismatch, split inside the window

The zero bench with mismatch only in the window comparator gave a duty sigma of 0.586 pp over 10 samples at tt (schematic, scratch copy of the project with mm_ok=0 on every transistor outside the window comparator, then `signoff sim signoff/pdm.toml zero --corner tt --schematic --samples 10 -j 2`). To split it by device group, the window bench was run outside CI by a scratch script that loads the kit's mismatch sections (mos_tt_mismatch and the passives' mismatch sections) with signoff's seeds 1 to N and sets mm_ok=0 on every device outside the group. The duty change of a sample is estimated from the static thresholds as (ibias - (ithmax + ithmin)/2)/3.9 uA. For the same seeds it followed the zero bench within 0.2 pp on 9 samples (seed 9 gave no ithmax in the window bench), so it serves to rank the groups.

| Group with mismatch, first cut | Samples | Duty sigma, pp |
|---|---|---|
| whole window | 9 | 0.58 |
| itri_high receivers (xhdiode, xhcopy) | 20 | 0.54 |
| ratio group (xthmin, xconst, xbias, xthmax) | 20 | 0.34 |
| gain stages, pull-ups, cascode and logic | 20 | 0.19 |
| xhin alone | 12 | 0.22 |
| itri_low receivers (xldiode, xlcopy) | 20 | 0.10 |
| reference and pbias generator | 20 | 0.004 |

The high receivers sit at 0.34 V of gate voltage at 4.3 uA, in moderate inversion, so their 36 um2 each give a 1% sigma on ithmax. In the ratio group, xbias gives 11 nA and xthmax 14 nA of sigma. xhin is 0.3/0.2 with a threshold sigma of about 16 mV, and ithmax moves by about 1.2 nA per mV of its trip voltage, because the trip voltage is the drain voltage of xhcopy.

## Trials

A diode of its own for the ratio group, with 1/8 units in stronger inversion and xconst left on pbias, kept iconst flat over the period (962 nA on both ramps, against 948 and 976 nA on the falling and rising ramps of the first cut). The ramp still bowed more, and ibias on the new diode switched between about 2.31 and 2.45 uA with the slope, so the coupling of xthmax moved onto ibias and ithmin (integrator bench at tt, extracted, with 0 V sources in iconst and ibias, run outside CI).

Receivers longer than 6 um were tried in the window bench at tt (4/9, 5/8, 4/12, 2/12). They raise the diode voltage above the trip voltage of the high gain stage (0.35 V at tt), so ithmax rose by 40 to 140 nA and td_high grew to 87 to 130 ns. xhin at 0.6/0.4 tripped at 0.27 V and raised ithmax by 100 nA. xhin at 0.6/0.2 with a one-unit pull-up keeps the trip point, but it lengthened reversal_top in the loop (table above), so it was not kept.

xthmin and xbias are now built from parallel pairs of series 2/4 units. Each unit keeps its W/L, and its area is four times larger, so the sigma of ibias and ithmin halves. Both devices stay in saturation. With this change alone, reversal_top shortened and both bows fell at every corner (table above). The extra gate area on pbias is the likely reason, because a capacitor on pbias acts the same way at tt, but the two have not been separated. xthmax keeps one device a unit, because it is the device whose channel charge reaches pbias. The itri_high receivers went from 6/6 to 8/8, and the copies of them in the compander and follower_loop benches follow.

A PMOS capacitor from pbias to vdd improves the ramp at tt and ss_cold, but it raises bow_up at ff_hot above the first cut (5.33% with 10/10, 5.91% with 20/10 and 10/10 receivers), so it was not kept. With the 20/10 capacitor, the window bench also gave ibias 5% low on its first triangle, 2 us after iref comes up, which points to pbias still settling there.

## Results of the kept change

| Figure | ss_cold | tt | ff_hot | First cut (ss_cold, tt, ff_hot) |
|---|---|---|---|---|
| zero duty_pct | 51.77 | 50.10 | 48.35 | 51.94, 50.39, 48.67 |
| zero carrier_khz | 79.52 | 95.54 | 112.88 | |
| zero idd_ua | 31.20 | 32.88 | 34.53 | 32.9 at tt |
| integrator bow_up_pct | 0.49 | 0.51 | 4.87 | 0.83, 1.23, 5.13 |
| integrator bow_down_pct | -2.92 | -2.19 | -2.77 | -3.73, -2.77, -3.22 |
| integrator reversal_top_ns | 203.2 | 175.6 | 148.9 | 212.7, 188.7, 172.7 |
| window td_high_ns | 104.6 | 99.4 | 101.0 | 75.8, 65.4, 61.5 |
| window td_low_ns | 99.9 | 105.0 | 111.1 | 93.6, 99.9, 107.0 |
| startup start_us | 41.2 | 32.5 | 25.6 | |
| startup early_pdm_v | 0.053 | 0.038 | 0.052 | |
| compander bow_pct | 1.21 | 0.72 | -0.02 | unchanged |
| follower_loop phase_margin_deg, least | 54.02 | 54.31 | 55.06 | |

These come from `signoff sim signoff/pdm.toml BENCH --corner CORNER --samples 0` in the project with the extracted integrator core. The integrator rows at tt and ff_hot were run in a scratch copy with the same netlists. In the first-cut column, the zero-input duty and the ramp rows at ss_cold and ff_hot are the figures recorded before this work, and the compander bench was rerun on the first cut with the same result. The window bench was rerun on the first cut, the startup and follower_loop benches were not. latch_power_up is met at every corner. The zero-input duty at ff_hot is 0.35 pp inside duty_zero.

With mismatch only in the window comparator, the zero-input duty sigma is 0.403 pp over 10 samples at tt, against 0.586 pp for the first cut (schematic, same scratch-copy procedure as above).

The whole modulator gives a zero-input duty sigma of 0.705 pp over 30 samples at tt with the extracted integrator core (`signoff sim signoff/pdm.toml zero --corner tt --samples 30 -j 2`), against 0.935 pp before, so duty_mismatch_margin is met. The same run gives carrier_mismatch 0.0396 (still missed) and supply current from 30.66 to 34.77 uA over the samples.

The window-bench split on the kept change, with the same script and 20 samples, gives 0.41 pp for the itri_high receivers, 0.18 pp for the ratio group and 0.18 pp for the gain stages, pull-ups, cascode and logic. The low receivers and the reference were not rerun, and they are unchanged.

## Where it stands

ramp_bow_down is still missed at every corner, reversal_top at ss_cold and ramp_bow_up at ff_hot, each by less than in the first cut. The high receivers remain the largest part of the window's share. Receivers of 10/10 were only run together with a pbias capacitor, so their own effect on the ramp at ff_hot is not known. Longer receivers would need a trip point that follows the diode voltage. A pbias held at low impedance by an active stage, rather than by a capacitor, has not been tried.
