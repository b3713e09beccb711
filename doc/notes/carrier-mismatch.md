# Carrier spread under mismatch

The carrier is set by the pair current of the integrator, which a current loop holds at a fixed ratio to itun. Every mirror between the itun pin and the vtri device of the pair (xm4), and the offset of the pair itself, moves that ratio and so the carrier. In the drawn core of the previous revision the integrator alone gave a carrier sigma/mean of 4.64% over 30 mismatch samples at tt, with mismatch turned off in every other block (zero bench, schematic). The carrier_mismatch row allows 3% for the whole modulator.

## Split by device group

A DC run of the integrator alone, outside CI, holds vtri at vconst and measures the up and down currents into vtri at both slope levels. The carrier follows the harmonic combination of the two currents, so its spread can be read from 40 to 100 seeds in a minute. It ignores the dynamics of the loop and of the slope mirror and does not track the transient figure (6.3% against 4.64% for the previous revision, 4.44% against 4.27% now), so it is used only to rank the groups.

| Group | Previous size | Share, DC run |
|---|---|---|
| itun diode and copy (xmt1, xmt2) | 1/4 NMOS | 4.4% |
| i4 copy mirror (xmn4, xmn4c) | 1/4 NMOS | 4.3% |
| pair (xm4, xm5) | 100/1 | 1.9% |
| itun PMOS mirror (xmt3, xmt4) | 2/4, 2.25/4 | 1.4% |
| i4 diode and copy (xmp4, xmp4c) | 2/4 | 1.3% |
| slope mirror PMOS (xmpa, xmpb, xmpc) | 2/4 | 1.2% |
| slope mirror NMOS (xmna, xmnb) | 1/4 | 0.4% |

The small NMOS mirrors dominate. At 0.5 to 0.6 uA a 1/4 NMOS runs in moderate inversion, and its 4 um2 of gate give 2 mV of threshold mismatch per device.

## Changes

The mirrors that carry only DC were made long and run in strong inversion. The itun diode, its copy and the level-shift bias (xmt1a to xmt1c, xmt2a to xmt2c, xmlsa to xmlsc) are stacks of three 2/10 devices, and xmt3 and xmt4 are 4/10 and 3.55/10 PMOS. The cascodes keep their place under new names (xmk1, xmk2). The over-range sink xmt5 became two 0.21/10 devices in series, which keeps its current at the previous 1.57 times itun/9.

The devices on the signal path kept their sizes, because their gate area sets poles that the triangle sees.

| Trial | Result | Bench |
|---|---|---|
| slope mirror and d5 family at 4/10, pair 300/3 | bow_up 48%, bow_down 65% | integrator, tt |
| d5 family at 2/4, pair 300/3 | loop oscillates, no ramp to measure | integrator, tt |
| pair 200/2 | bow_up 5.7% | integrator, tt |
| d5 family at 3/6 | bow_up 3.4% | integrator, tt |
| i4 copy mirror as two 2/10 in series | phase margin 19.6 degrees | follower_loop, tt |
| i4 copy mirror 2/8, xccmp 36 by 36 um | margin 58.9 degrees, bow_up 2.7% at tt and 7.9% at ff_hot, carrier sigma/mean 2.77% over the 15 samples run before it was stopped | follower_loop, integrator and zero |

The d5 diode carries the pair current that sets the slope, and more gate area there lets the copies of i5 lag the ramp. The i4 copy mirror (n4) sits inside the current loop. With more area the loop loses phase margin, and a larger loop capacitor restores the margin only by slowing the loop, which then cannot follow s along the ramp. The pair, the d5 family and the i4 copy mirror are therefore at their previous sizes.

The ratio of xmt4 to xmt3 was set again after the change to centre the carrier between ss_cold and ff_hot.

## Results

All figures are schematic, from `signoff sim signoff/pdm.toml BENCH --corner C --schematic --samples 0`, with xmt4 at 3.55 um unless stated.

| Figure | tt | ss_cold | ff_hot | Previous revision (tt, ss_cold, ff_hot) |
|---|---|---|---|---|
| zero carrier_khz | 97.43 | 80.65 | 115.45 | 119.4 at tt |
| zero duty_pct | 50.39 | 51.90 | 48.77 | 50.04 at tt |
| zero idd_ua | 32.93 | 31.24 | 34.59 | 33.78 at tt |
| integrator bow_up_pct | 1.00 | 1.16 | 3.36 | 0.78, -0.11, 3.83 |
| integrator bow_down_pct | -1.86 | -3.35 | -1.98 | -0.87, -2.55, -0.78 |
| integrator reversal_top_ns | 195.5 | 213.6 | 172.7 | 188, 209, 168 |
| integrator reversal_bottom_ns | 169.7 | 179.7 | 152.2 | 171, 178.4, 151.0 |
| follower_loop follower_margin (deg) | 54.3 | 54.0 | 55.7 | |

The integrator rows at ss_cold and ff_hot and the follower_loop rows were run with xmt4 at 3.4 um. The previous revision missed bow_down and reversal_top at ss_cold and bow_up at ff_hot, and these rows are still missed.

With mismatch only in the integrator, 30 samples at tt give a carrier sigma/mean of 4.27% against 4.64% before (zero bench, schematic, project copied by a script that appends mm_ok=0 to every transistor outside the integrator, then `signoff sim signoff/pdm.toml zero --corner tt --schematic --samples 30 -j 2`, with xmt4 at 3.4 um). The DC run gives 4.44% against 6.3% for the previous revision. The whole modulator was not rerun under mismatch.

The drawn core passes DRC and LVS, and the planted fault integrating_cap_drawn_short is caught (`signoff run signoff/integrator.toml --only drc,lvs,faults`). The extracted core was not simulated.

## Open points

- The integrator's share (4.27%) is still far above the 1.5% that the 3% row leaves it, and carrier_mismatch stays in signoff/pending. What remains is the pair (xm4, xm5), the d5 family and the i4 copy mirror, whose sizes are held by the bow and the loop margin. A faster loop (a larger xmfb or a higher pair current with a larger capacitor) would let these grow.
- bow_down at tt moved from -0.87% to -1.86%, close to the limit. The pair current fell from 1.13 to 0.89 itun to centre the carrier, which may have slowed the loop; no run has checked that reading.

## Failures met

- The layout target of the Makefile depended only on the layout script, so `make layout` kept a GDS with the previous device sizes after the netlist changed, and LVS failed on xmn4, xmt4 and xccmp. The GDS now also depends on cells/pdm_integrator.spice, because the script reads every size from it.
- The fault run of integrating_cap_drawn_short reported that no LVS item went from pass to fail. Its unpatched copy already failed LVS on the stale GDS. With the GDS rebuilt the fault is caught (`signoff run signoff/integrator.toml --only drc,lvs,faults`).
