# Threshold dumps and the integrator's sink

The window comparator's ithmax source xthmax no longer leaves saturation. While itri_high is below ithmax, a PMOS dump (xhdump) from hmain to vss takes the excess of xthmax, so hmain stops 0.2 to 0.25 V below vdd instead of rising to vdd. xthmax then stays saturated through the whole period, and the gate charge of its 72 um2 no longer follows the ramp onto pbias (design review finding D2, PDM modulator architecture, section "Revision 2", subsection "Noise: the sampled terms"). A second dump (xldump) does the same for the xthmin stack at the bottom, where low used to rise to vdd for about 0.3 us each period. Both dumps take their gate from hclamp, a strong-inversion PMOS diode (xclref, 0.6/10) on a unit nbias sink, so the clamp level follows vdd over the corners. With the coupling gone, the lag capacitor xcvb on vb in the compander has no reason left and was removed.

The coupling had been offsetting the integrator's own odd bow (note "Bow of the triangle", section "Bow of the ramps in the closed loop"). That bow was traced to the always-on sink xmnb, whose drain is vtri at 0.2 to 0.28 V at tt and 0.12 to 0.21 V at ff_hot. The integrator now has a cascode on both sides of that mirror (xmnac, xmnbc, with xmtbc and xmbc for their gate). The ramp rows are not yet met at tt and ff_hot, and the supply current at tt is above its target (table below).

## Results

Integrator core extracted, other blocks schematic, `signoff sim signoff/pdm.toml steps startup zero integrator window --corner tt,ss_cold,ff_hot -j 2 --samples 0` and `signoff sim signoff/pdm.toml follower_loop --corner tt,ss_cold,ff_hot -j 2 --samples 0`. The compander rows come from the same command on the compander bench with xcvb removed and the first window variant, which does not enter that bench.

| Row | Limit | ss_cold | tt | ff_hot | Before (ss_cold, tt, ff_hot) | State |
|---|---|---|---|---|---|---|
| ramp_bow_up (%) | -2 to 2 | 0.18 | -0.01 | 2.38 | 0.95, -0.71, -1.64 | not met at ff_hot |
| ramp_bow_down (%) | -2 to 2 | -1.96 | -3.37 | -5.67 | 0.23, 1.10, 1.21 | not met at tt and ff_hot |
| reversal_top (ns) | at most 200 | 189.4 | 178.1 | 142.6 | 118.9, 113.5, 99.7 | met |
| bow (%) | -2 to 2 | 1.24 | 0.84 | 0.43 | 1.24, 0.84, 0.43 | met |
| compressor_headroom (mV) | at least 0 | 56.6 | 68.1 | 81.2 | unchanged | met |
| expander_headroom (mV) | at least 0 | 54.6 | 75.3 | 97.9 | unchanged | met |
| window_delay_high (ns) | at most 200 | 77.0 | 83.3 | 86.6 | 104.6, 99.4, 101.0 | met |
| window_delay_low (ns) | at most 200 | 98.3 | 101.6 | 105.0 | 99.9, 105.0, 111.1 | met |
| latch_power_up | 1 | 1 | 1 | 1 | 1, 1, 1 | met |
| duty_zero (%) | 48 to 52 | 51.71 | 50.18 | 48.82 | 51.13, 49.92, 48.55 | met |
| carrier (kHz) | 77.3 to 121.2 | 81.5 | 99.3 | 114.7 | 79.4, 96.5, 110.8 | met |
| supply current (uA) | at most 34 at tt | 33.3 | 34.85 | 36.4 | 31.2, 32.7, 34.3 | not met at tt |
| step_negative (%) | at most 15 | 11.55 to 12.25 over the corners | | | 10.83 to 11.25 | met |
| step_positive (%) | at least 85 | 86.57 at ff_hot, up to 91.84 | | | 87.01 to 91.65 | met |
| missing_pulses | 0 | 0 | 0 | 0 | 0 | met |
| follower_margin (deg) | at least 45 | 60.64 | 57.31 | 56.98 | 60.7, 57.3, 57.0 | met |
| startup (us) | at most 100 | 40.5 | 31.8 | 25.4 | 41.1, 32.3, 26.0 | met |
| power_up_hold (V) | at most 0.1 | 0.053 | 0.038 | 0.052 | 0.053, 0.038, 0.052 | met |

The follower_loop bench needed guesses for the new nodes of the integrator (vbc, na2, nb2, na and d5), or its operating point at the top of the window failed at ss_cold. The supply current rises by about 2.1 uA at tt because xthmax now draws the whole ithmax (4.3 uA) at all times, where before it drew only what the itri_high copy took, and the clamp reference draws one unit.

## pbias and vref over one period

The integrator bench prints the peak-to-peak of pbias and of vref from one top reversal to the next (pbias_pp_mv, vref_pp_mv), and over the parts of both ramps between 1.425 and 3.325 uA (pbias_ramps_pp_mv, vref_ramps_pp_mv). The first pair includes the steps at the decisions, the second only what follows the ramp.

| Figure at tt (mV) | Before | Dumps, xcvb removed, sink cascoded |
|---|---|---|
| pbias over one period | 3.18 | 3.01 |
| vref over one period | 3.39 | 2.09 |
| pbias over the ramps | 2.78 | 0.24 |
| vref over the ramps | 2.99 | 1.14 |

Over the ramps pbias is now flat within 0.24 mV at tt (0.14 mV at ss_cold, 0.40 mV at ff_hot), where before it followed the ramp. What is left over a whole period is a step of about 1 mV at each decision. It stays with the compander's pbias devices on an ideal source (3.09 mV), and it did not change with cascodes on the pull-ups of the gain stages (2.88 mV), so it comes from the window comparator's own switching and was not traced further. vref still moves by about 1 mV between the ramps, because the vref follower carries the expander current, which follows itri.

## Mismatch

The zero bench over 30 samples at tt (`signoff sim signoff/pdm.toml zero --corner tt --samples 30 -j 2`) gives a duty sigma of 0.548 pp (duty_mismatch_margin met, 0.733 pp before) and a carrier sigma of 3.54% of the mean (carrier_mismatch missed, 2.7% before). The supply current of the samples runs from 32.39 to 37.04 uA. Which devices add to the carrier's spread was not split.

## What was tried

Every trial ran the integrator bench's deck and cells netlist from a signoff run, changed by hand and simulated with ngspice directly (extracted core). The bows use the bench's definitions.

| Trial at tt | bow_up % | bow_down % | reversal_top ns |
|---|---|---|---|
| design before this change | -0.71 | 1.10 | 113.5 |
| xhdump with hclamp from a 0.4/10 diode, xcvb kept | 2.25 | -3.82 | 104.8 |
| the same with xldump | 2.20 | -3.82 | 104.9 |
| the same with pull-up cascodes on hclamp | 2.32 | -3.98 | 102.1 |
| dumps, xcvb removed | 1.72 | -4.03 | 170.9 |
| the same with an I5 copy (na, 1/4) sinking from s | 1.13 | -3.80 | 171.1 |
| cascoded sink, gate from 1/10 PMOS on 0.5/8 | 0.49 | -3.14 | 168.1 |
| cascoded sink, gate from 2/10 PMOS on 0.3/10 | 0.12 | -2.59 | 169.9 |
| cascoded sink, gate from 1/10 PMOS on 0.3/10 (kept) | -0.04 | -2.59 | 166.8 |
| kept, xcex 4.5 and 3.5 um instead of 6 um | -0.06, -0.07 | -2.55, -2.53 | 168.5, 168.1 |

At ff_hot the kept sink gave 2.39 and -4.57%, against 2.31 and -4.82% with a lower cascode gate (0.6/10 diode) and 2.72 and -4.84% with a higher one (2/10 PMOS on 0.3/10). At ss_cold it gave 0.14 and -0.42%. An I5 copy into s taken from the cascoded mirror's na sank far more than I5, because na now sits above a device in triode, and it gave -24% on the rising ramp.

The first hclamp, a 0.4/10 diode, failed at ss_cold. At 1.0 V the diode needs nearly the whole supply, hclamp fell to 0.15 V, and xhdump took 9% of ithmax at the trip. The zero bench gave a zero-input duty of 57.9% and the steps bench 12 missing periods at ss_cold, and the window bench found no top decision. A DC run of the clamp (a 4.3 uA source on a copy of xhcas, the dump and hclamp at each corner) gave the share that the dump takes at the trip and the clamp margin at 4 uA of excess.

| hclamp diode, xhcas | Share at the trip (ss_cold, tt, ff_hot) | vdd - hmain at 4 uA excess (V) |
|---|---|---|
| 0.4/10, 2/0.5 | 8.8%, 0.014%, 0 | 0.26, 0.29, 0.32 |
| 0.6/10, 2/0.5 | 1.0%, 0.001%, 0 | 0.20, 0.23, 0.25 |
| 0.6/10, 8/0.5 in four fingers (kept) | 0.037%, 0, 0 | 0.20, 0.23, 0.25 |
| 1/10, 8/0.5 in four fingers | 0.003%, 0, 0 | 0.14, 0.16, 0.18 |

The window bench gives ithmax 4.153 uA at ss_cold and 4.283 uA at tt with the kept window, against 4.138 and 4.273 uA before, so the trip level is 0.25 to 0.37% higher. The wider cascode puts hmain lower at the trip, and xthmax then has more drain voltage.

## Mechanisms measured in the loop

The integrator bench was run with 0 V sources on the pair's mirror diode (xmpa), the sink, the steering switch and the xmfb sink, and vtri, vconst, s and cmp saved (tt and ff_hot, kept design).

- The sink ratio, sink current over the xmpa current, went from 1.04 at the top to 0.95 at the bottom of the falling ramp with the bare 1/4 sink, because its drain is vtri. With the cascodes it stays within 1.0 to 1.01 over the bow's span at tt, but at ff_hot vtri is only 0.12 to 0.21 V (vconst is 10 mV below vref there), the cascode leaves saturation and the ratio goes from 1.02 to 0.96.
- The pair loop makes the tail follow I5 by charging xccmp, so I4 is 0.3 to 1.1% low on the falling ramp and 1.3 to 0.3% high on the rising one between 3.1 and 1.5 uA at tt, and about 1.5 times that at ff_hot. This is part of the odd bow that remains.
- itri_out lags vtri by about 100 ns at 3.6 uA and 120 ns at 1.9 uA. The shorter copy-gate loop (smaller xcex) left the bows unchanged.

## Slope mirror, pair and half-scale ithmax

The rows that the dumps left open were taken up in the integrator and the window comparator:

- The slope mirror (xmpa, xmpb, xmpc, xmpd) is 4/2 units in place of 2/4, which keeps d5 near weak inversion. At 2/4 the gate charge of the d5 family lagged the copies behind I5 more at high I5 (moderate inversion), which sped the rising ramp near the bottom and slowed the falling one (0.6% of odd bow at ff_hot).
- The pair is 200/2 (400 um2 each, half the pair's share of the carrier spread), and xmc5 takes its gate from its own long diode on vconst (xmt7, xmcd), so xm5 keeps its drain voltage along the ramp. On the shared cascode gate its drain moved by the log of I5, and the drain-induced gain of the weak-inversion pair bowed both ramps by -1.7%.
- A copy of I5 sinks from s (xmpf, xmnf, xmsf), so xmfb carries only I4 and the cascode bias and the loop no longer follows I5 by charging xccmp. xccmp is 30 um, because the pole of s is lower with the feedforward and the larger pair, and 18 um kept only 33 degrees.
- The vtri sink's cascode (xmnbc) is driven by a small amplifier that holds nb2 at na2 (xmst, xmsa, xmsb, xmsl1, xmsl2, xmscap), because vtri is too low at ff_hot for a plain cascode.
- The high comparison is at half scale: xthmax is 4.5 units against itri_high/2 (a two-unit diode, xhdiode, and a one-unit copy), so the dumps' whole-time ithmax costs half as much supply current.

Integrator core extracted, other blocks schematic, `signoff sim signoff/pdm.toml integrator window --corner tt,ss_cold,ff_hot --samples 0 -j 3` and `signoff sim signoff/pdm.toml model --corner tt --samples 0`:

| Row | Limit | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| ramp_bow_up (%) | -2 to 2 | 0.82 | 0.26 | 0.09 |
| ramp_bow_down (%) | -2 to 2 | 0.14 | -0.81 | -1.66 |
| reversal_top (ns) | at most 200 | 192.9 | 183.6 | 157.1 |
| window_delay_high (ns) | at most 200 | 91.7 | 83.4 | 81.9 |
| window_delay_low (ns) | at most 200 | 98.5 | 101.7 | 105.3 |
| thd_pct, model (%) | thd_low at most 1 | | 1.05 | |

The ramp rows were met at every corner, but the model's THD at tt rose to 1.05% (1.03% by the exact spectrum), with h2 at 0.36 points of duty, so thd_low was missed. The duty against the level of the closed-loop triangle at tt showed why: its steps per 0.2 uA grew by about 8% within 0.4 to 0.9 uA of the top and fell by about 10% near the bottom, an even-order bend outside the levels (1.425 to 3.325 uA) at which the ramp bows are measured. This design was not kept alone. With the filter on the vref follower's reference added (note "Filter on the vref follower's reference"), the model bench gave 0.33, 0.39 and 0.62% at ss_cold, tt and ff_hot, and the rising ramp's bow rose to 2.04 to 2.17%, past its row; with the wider span of the thresholds as well (note "Pulses lost at the full-scale peaks") every row is met except full_scale_peaks at ss_cold (signoff run of this revision, README, Results).

## Open

ramp_bow_up stands at 1.97% at ss_cold against its 2% row (signoff run of this revision). The sink's cascode still needs vtri well above 0.2 V for its ratio to hold without the amplifier, so a lasting fix of the sink at ff_hot needs more headroom under vtri.
