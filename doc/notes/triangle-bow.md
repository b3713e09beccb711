# Bow of the triangle

The bow row is now met. The compander bench gives 0.65% at tt, 0.96% at ss_cold and -0.07% at ff_hot (schematic), against the budget's 2%. The integrator bench at tt gives bow_up_pct 0.87% and bow_down_pct -0.85% (schematic), against 5.6% and 1.6% before.

## Cause

The first cut gave 6.1% at tt, 7.4% at ss_cold and 5.3% at ff_hot on the compander bench (schematic). Three effects added up.

- Drain movement of the expander. Its drain sat on the PMOS diode xmpd, whose VSG is not logarithmic in the current in moderate inversion. The drain fell by 110 mV across the window. Drain-induced barrier lowering in the weak-inversion device adds a term to the local slope d(vtri - vconst)/d ln(Itri) that then changes with the current. A drain that does not move removes the term, and a drain that moves exactly logarithmically only scales n. In a DC run of the expander alone at tt, outside CI, the bow was 4.4% with the drain on xmpd and 1.6% with the drain held at 0.7 V.
- Inversion level of the expander. With the drain held still, the expander alone (225/1) still bows by 1.6% at tt, 1.8% at ss_cold and 1.4% at ff_hot at full current, because it reaches the edge of moderate inversion at the top of the window. At half current the same device bows by 0.6%, 0.8% and 0.4%.
- The Itri copies. The diode's drain sat at its own VSG and the copies' drains at the receiving diodes, so the copy ratio fell with the current.

## Fix

The compressor and expander run at half the current of the ports, and the copies have a gain of two. The expander (xm2, 225/1) carries Itri/2, and the compressor (xm1, 450/1) carries all of iconst, so both run at the same current density.

Both pair drains sit on NMOS cascodes. The compressor's cascode (xm1c) takes its gate from the diode xmg, referred to vref, which puts e1 about 0.2 V above vref at every corner. The expander's cascode gate (gc2) is driven by a small differential stage (xma, xmb) that holds e2 at e1. The drain of the expander therefore does not move with Itri, and the pair's drain-source voltages stay equal. Its loop (expander_drain on the follower_loop bench) has at least 68 degrees of phase margin at every corner.

The copy mirror is taken out of the expander's stack. xmpd is no longer a diode. Its gate (pg) is driven by the NMOS follower xmbf from its drain, so the copies can run in strong inversion at a VSG that would not fit between vdd and the cascode at ss_cold. The copy gates are fed from pg through rhigh (xrcp), which keeps their capacitance out of the copy-gate loop (copy_gate on the follower_loop bench).

A first cut of this fix with plain cascodes on both drains, whose gates shared the xmg bias, gave 2.1% to 2.2% (compander bench, schematic): the expander's drain then moved logarithmically with a slightly raised n, but the cascode ran out of saturation at the top at ss_cold. The drain loop took the bow to 1.3% to 1.5%, and the copy-gate follower to the figures above.

With the drain held still, the law's n is the device's own (1.22 at every corner, against 1.26 to 1.30 before), so the carrier rises by about 4% for the same capacitor. A follower that was too narrow (10/1 at two units) left xmpd near triode at the bottom of the window at ff_hot, so the copies gave more at the bottom and the bow reached -1.6% there (compander bench, ff_hot, schematic). xmbf is now 40/1.

## Zero-input duty after the fix

The window comparator's xbiascentre (a tenth of a unit on ibias) was added to centre ibias on a triangle whose bow lifted its middle. With the bow gone, the zero bench gives 51.7% at tt, 53.0% at ss_cold and 50.0% at ff_hot (schematic), so duty_zero fails at ss_cold. With xbiascentre removed in a scratch copy of the window comparator, the same bench gives 51.7% at ss_cold and 48.5% at ff_hot (schematic). The spread between the two corners grew from 2.1 pp in the first cut to 3.0 pp, and its cause has not been split yet. The carriers are 114.5 kHz at tt, 95.5 kHz at ss_cold and 133.4 kHz at ff_hot (zero bench, schematic), a ratio of 1.40 between the extremes against 1.55 before, so the carrier must be centred again with Itun.

## Bow of the ramps in the closed loop

The integrator bench measures the bow of each ramp of itri_out in the closed triangle loop, with the integrator's extracted core. Before the changes below it gave the figures in the first row of the table, so ramp_bow_up failed at ff_hot and ramp_bow_down failed at every corner. The compander change that fixes them is described after the split.

### Split by cause

The split was run in a scratch copy of the integrator bench, outside CI. It uses the deck and cells netlist that signoff writes for the bench (extracted core), run with ngspice directly, and takes bow_up, bow_down and the top reversal from the saved waveform with the bench's own definitions. On the unchanged design it agrees with signoff within 0.05 points of bow and 6 ns of reversal. Each row changes one thing in that copy.

| Case, bow_up / bow_down in %, scratch copy, extracted core | tt | ss_cold | ff_hot |
|---|---|---|---|
| Design as it was (`signoff sim signoff/pdm.toml integrator`) | 1.23 / -2.77 | 0.83 / -3.73 | 5.13 / -3.21 |
| Expander current times two, taken before the copies | 0.80 / -2.65 | 0.45 / -3.88 | 4.52 / -2.92 |
| Ideal exponential compander | 1.88 / -4.58 | 1.00 / -4.98 | 2.85 / -4.70 |
| Compander's pbias held at its mean by a source | 2.16 / -4.96 | 0.76 / -4.79 | 8.48 / -6.10 |
| Integrator's vconst gate fed from an ideal buffer | 1.44 / -2.69 | not run | 0.64 / -3.13 |

The ideal compander is a behavioural law, Iconst exp((vtri - vconst)/nUT) with Iconst fixed at 0.95 uA, vconst fixed, and nUT set to the compander's own mid-window figure (31.7, 28.7 and 36.2 mV at tt, ss_cold and ff_hot, DC run of the compander bench). With it the loop still bows by 1.0 to 2.9% up and -4.6 to -5.0% down. Most of the bow therefore comes from the integrator. Its odd part (half the difference of the two bows) is 3.0 to 3.8% at every corner, and a static law in the compander cannot cancel it, because it speeds both ramps just after each reversal.

The compander changed these figures through three paths.

- The copies. They lag the expander by tens of nanoseconds, and add about 0.4 to 0.6 points to bow_up.
- vconst at ff_hot. The integrator pair's gate on vconst (xm5) pulls it at each reversal. vconst was driven by a one-unit level shift (xm1ls) of about 370 kOhm, and the compressor loop (0.28 MHz crossover) rang for about 2 us after the bottom reversal, with vconst - vref moving by 2.5 mV. This gave most of the 5.13% at ff_hot.
- vref and pbias. When Itri nears Ithmax, the window comparator's xthmax enters or leaves triode, and its drain (hmain) couples into pbias. pbias is about 2.4 mV lower on the rising ramp than on the falling one at tt. Through xmvb and xmr this moves vb, and so vref, by about the same amount. The shift partly cancels the integrator's fast start on each ramp, but it also arrives at the turn and keeps Itri rising after the top reversal. That accounts for about 130 ns of the 213 ns top reversal at ss_cold.

### Trials

All trials below are in the scratch copy of the integrator bench (extracted core) unless a row says otherwise. The names refer to the devices of the compander.

| Trial | Corner | bow_up % | bow_down % | Top reversal ns |
|---|---|---|---|---|
| xm1ls 1/8 on two units of xm1lsb (same vgs, twice the gm) | tt | 1.08 | -2.71 | 190 |
| same | ff_hot | 1.61 | -3.11 | 173 |
| same, with xmbf 80/1 | ss_cold | 1.46 | -3.74 | 218 |
| same, with xrcp 0.5/7 | ss_cold | 1.53 | -3.89 | 197 |
| same, with xrcp 0.5/5 and xcex 8 by 8 um | ss_cold | 1.63 | -4.02 | 197 |
| same, with xrcp 0.5/5 and xcex 8 by 8 um | ff_hot | 1.91 | -3.46 | 164 |
| previous row, xmvb's gate on a fixed source | ss_cold | 1.35 | -4.69 | 76 |
| previous row, xmfx and xmfs on a fixed source instead | ss_cold | 1.65 | -3.08 | 210 |
| previous row, xmgb on a fixed source instead | ss_cold | 1.65 | -3.91 | 197 |
| xmvb's gate through rhigh 0.5/40 and 40 by 40 um to vdd | tt | 0.08 | -0.14 | 90 |
| same | ss_cold | 0.11 | -0.56 | 94 |
| same | ff_hot | 1.40 | -0.97 | 95 |
| capacitor on vb, 20 by 20 um, xrcp 0.5/10 and xcex 6 by 6 um | ss_cold | 0.95 | -2.33 | 165 |
| capacitor on vb, 28 by 28 um | ss_cold | 0.30 | -1.23 | 119 |
| capacitor on vb, 28 by 28 um | ff_hot | -1.02 | 0.52 | 107 |
| capacitor on vb, 31 by 31 um | tt | -1.22 | 0.72 | 107 |
| capacitor on vb, 31 by 31 um | ss_cold | 0.02 | -0.70 | 111 |
| capacitor on vb, 31 by 31 um | ff_hot | -0.92 | 1.06 | 104 |
| capacitor on vb, 34 by 34 um | ss_cold | -0.25 | -0.17 | 112 |
| capacitor on vb, 34 by 34 um | ff_hot | -0.65 | 1.51 | 103 |
| capacitor on vb, 40 by 40 um | ss_cold | -0.64 | 0.78 | 103 |
| capacitor on vb, 40 by 40 um | ff_hot | 0.32 | 2.09 | 93 |

The two-unit level shift removes the ringing of vconst, and with it most of the bow at ff_hot. A faster copy path (shorter xrcp) shortens the reversal by only 20 ns, because the expander current itself keeps rising after the turn while vref settles.

The rhigh filter on xmvb's gate met every target, but it adds a node that the follower_loop bench has no nodeset for. In its integrator case bottom_down at tt the operating point settled with Itri at 23 nA, and the bench reported 47.7 degrees (`signoff sim signoff/pdm.toml follower_loop --corner tt` in a scratch copy of the project, schematic). It was dropped for a capacitor on vb itself. vb is the gate of the follower xmf and lies outside every loop, and the diode xmr (about 400 kOhm) with the capacitor gives a lag of about 0.3 us. A larger capacitor moves both bows up at ff_hot faster than at ss_cold, and 31 by 31 um centres them.

### Power-up with the capacitor on vb

With xcvb from vb to vss, the startup bench failed power_up_hold at ff_hot (early_pdm_v 0.84 V against 0.052 V before, first slope edge at 6.37 us against 5.48 us) and stopped at ss_cold with a time step too small at 147 us, where it gave 40.5 us before (`signoff sim signoff/pdm.toml startup --corner ...`, extracted core). The capacitor held vb low while the supply ramped, so vref and the law came up late. Without xcvb the ff_hot case gave 0.052 V. With xcvb from vb to vdd it gives 0.052 V and 25.4 us at ff_hot and 0.053 V and 40.6 us at ss_cold, and vdd is a small-signal ground, so the lag on vb is unchanged. At tt it gives 0.038 V and 32.2 us (`signoff sim signoff/pdm.toml startup --corner tt`, extracted core).

### Result

The compander now has xm1ls at 1/8 on two units of xm1lsb, xmbf at 80/1, and xcvb (31 by 31 um) from vb to vdd. xrcp and xcex keep their sizes.

| Row, signoff sim, extracted core | tt | ss_cold | ff_hot | Command |
|---|---|---|---|---|
| reversal_top (ns) | 104.1 | 111.4 | 96.7 | `signoff sim signoff/pdm.toml integrator --corner ss_cold,ff_hot,tt -j 1` |
| ramp_bow_up (%) | -1.20 | 0.04 | -0.88 | same |
| ramp_bow_down (%) | 0.70 | -0.71 | 1.04 | same |

With xcvb to vss the same bench gave 107.4, 111.3 and 104.5 ns, -1.23, 0.02 and -0.92% up and 0.72, -0.70 and 1.06% down. The remaining figures in this note (crossings, compander, follower_loop, zero, steps and tone benches) were run with xcvb to vss. After the move to vdd only the zero bench was run again. At tt, ss_cold and ff_hot it gives 95.2, 79.3 and 112.3 kHz, 50.34, 51.86 and 48.69% and 33.37, 31.69 and 35.04 uA (`signoff sim signoff/pdm.toml zero --corner tt,ss_cold -j 2 --samples 0` and the same at ff_hot, extracted core). The compander and follower_loop benches do not depend on it, because the capacitor has no DC effect and vb lies outside every loop.

The integrator bench at the crossings (`signoff sim benches/crossings.toml integrator --corner ... -j 1`, extracted core, xcvb to vss) meets all three rows. The largest figures are bow_up -1.73% at sf_hot_high, bow_down 1.13% at ss_cold_high and a top reversal of 128.4 ns at ff_hot_passive_slow.

| Crossing | bow_up % | bow_down % | Top reversal ns |
|---|---|---|---|
| sf_cold_low | -0.31 | -0.24 | 102.1 |
| fs_cold_low | -0.56 | 0.01 | 111.5 |
| sf_hot_high | -1.73 | 0.81 | 105.7 |
| fs_hot_high | -1.55 | 0.96 | 113.3 |
| ff_hot_low | -1.56 | -0.64 | 116.8 |
| ss_cold_high | -0.03 | 1.13 | 106.6 |
| ss_cold_passive_fast | -0.49 | -0.19 | 94.9 |
| ff_hot_passive_slow | -0.90 | 0.44 | 128.4 |

The steps bench (xcvb to vss, extracted core) gives 11.59, 11.48 and 11.23% at -1.6 uA, 89.42, 91.97 and 87.12% at +1.6 uA and no missing pulse at tt, ss_cold and ff_hot (`signoff sim signoff/pdm.toml startup steps --corner tt,ss_cold,ff_hot -j 1`). The tone bench gives a THD of 0.84% at tt (`signoff sim signoff/pdm.toml tone --corner tt`, extracted core), against 1.12% in the last whole run.

Note that the ramp bows now rely on the pbias coupling from the window comparator's xthmax. If the high comparison of the window comparator is changed so that xthmax stays out of triode, the capacitor on vb must be sized again, and the odd part of the integrator's bow (3.0 to 3.8% with an ideal compander) will show in full. The lasting fix for that part belongs in the integrator. xthmax is now held in saturation by a dump and the capacitor on vb has been removed (note "Threshold dumps and the integrator's sink").

### Compander bench at sf_hot_high

At sf_hot_high (sf, 1.32 V, 70 C) the compander bench gave a bow of -3.00% in the last run of make crossings. With a slow NMOS and a fast PMOS, the follower xmbf needs about 240 mV of vgs at the bottom of the window, which leaves xmpd with only 141 mV of source-drain voltage, so the copies give more at the bottom. This is the case that the ff_hot note above describes, at a worse corner. A wider follower lowers its vgs in weak inversion.

| Trial, compander bench, DC run outside CI, schematic | sf_hot_high | ff_hot | tt | ss_cold |
|---|---|---|---|---|
| xmbf 40/1 (before) | -3.00 | -0.02 | 0.72 | 1.21 |
| xmbf 80/1 | -0.38 | 0.43 | 0.84 | 1.24 |
| xmbf 160/1 | 0.45 | 0.58 | 0.88 | 1.26 |
| copies and xmpd at 4/10, xmbf 40/1 | -1.60 | 0.13 | 0.69 | 1.26 |

xmbf is now 80/1, which keeps the copy-gate loop's margin (next section).

### Rows after the change

| Row, signoff sim, schematic | tt | ss_cold | ff_hot | Before (tt / ss_cold / ff_hot) |
|---|---|---|---|---|
| bow (%) | 0.84 | 1.24 | 0.43 | 0.72 / 1.21 / -0.02 |
| compressor_headroom (mV) | 68.1 | 56.6 | 81.2 | 68.0 at tt, others not rerun |
| expander_headroom (mV) | 75.3 | 54.6 | 97.9 | 75.3 at tt, others not rerun |
| least margin of the compander's loops (deg) | 63.9 | 67.0 | 58.0 | 57.9 at tt, 55.1 at ff_hot, above 54.6 at ss_cold |
| least margin of the integrator's loop (deg) | 55.9 | 54.2 | 62.9 | 54.3 at tt, 54.0 at ss_cold |
| carrier_margin (kHz, zero bench) | 95.1 | 79.3 | 112.3 | 96.3 / 80.0 / 113.9 |
| duty_zero (%, zero bench) | 50.33 | 51.85 | 48.68 | 50.39 / 51.94 / 48.67 |
| supply current (uA, zero bench) | 33.37 | 31.69 | 35.04 | 32.90 / 31.22 / 34.54 |

The commands were `signoff sim signoff/pdm.toml compander --corner tt,ss_cold,ff_hot -j 2`, `signoff sim signoff/pdm.toml follower_loop --corner tt,ss_cold,ff_hot -j 2` and `signoff sim signoff/pdm.toml zero --corner tt,ss_cold,ff_hot -j 2 --samples 0`, the zero bench with the extracted core. The figures before come from the same commands on the previous commit, except where the row says otherwise. The supply_current_target row holds at tt (33.37 against 34 uA), and the extra 0.47 uA is the second unit of xm1lsb.

At the crossings the compander bench gives a bow of -0.38% at sf_hot_high, 0.72% at fs_hot_high, 0.90% at sf_cold_low, 1.03% at fs_cold_low, 1.38% at ff_hot_low and 0.93% at ss_cold_high, with both headroom rows met (`signoff sim benches/crossings.toml compander --corner sf_hot_high,fs_hot_high,sf_cold_low,fs_cold_low,ff_hot_low,ss_cold_high -j 2`, schematic). The passive crossings were not run on the compander bench.

### With the window and integrator changes of the same revision

The window comparator's itri_high receivers went from 6/6 to 8/8 and the integrator's pair drains were cascoded in the same revision. With both, the capacitor of 31 by 31 um put bow_down at 1.88, 1.05 and 2.03% (tt, ss_cold, ff_hot), so the row failed at ff_hot. It was sized again.

| xcvb, integrator bench, extracted core | bow_up % (tt, ss_cold, ff_hot) | bow_down % | Top reversal ns |
|---|---|---|---|
| 31 by 31 um | -1.07, 0.53, -1.47 | 1.88, 1.05, 2.03 | 103.0, 112.9, 102.7 |
| 28 by 28 um | -0.88, 0.78, -1.62 | 1.43, 0.56, 1.57 | 103.9, 121.3, 101.6 |
| 26 by 26 um (kept) | -0.71, 0.95, -1.64 | 1.10, 0.23, 1.21 | 113.5, 118.9, 99.7 |

The figures come from `signoff sim signoff/pdm.toml integrator --corner tt,ss_cold,ff_hot --samples 0 -j 3` on the merged design, in scratch copies for 26 and 28 um.
