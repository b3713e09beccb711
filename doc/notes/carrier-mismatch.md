# Carrier spread under mismatch

The carrier is set by the pair current of the integrator, which a current loop holds at a fixed ratio to itun. Every mirror between the itun pin and the vtri device of the pair (xm4), and the offset of the pair itself, moves that ratio and so the carrier. In the drawn core of the first revision the integrator alone gave a carrier sigma/mean of 4.64% over 30 mismatch samples at tt, with mismatch turned off in every other block (zero bench, schematic). The carrier_mismatch row allows 3% for the whole modulator.

Two changes followed. Long mirrors on the DC paths brought the integrator's share to 4.27%. The current loop then lost its i4 copy mirror, and xm4's own drain current is now compared with the itun copy.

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

## Long mirrors on the DC paths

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

### Results of the long mirrors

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

The drawn core passes DRC and LVS, and the planted fault integrating_cap_drawn_short is caught (`signoff run signoff/integrator.toml --only drc,lvs,faults`). The extracted core was not simulated in that revision. A later run of the whole modulator with the extracted core gave 0.043 for carrier_mismatch, and the extracted integrator bench gave bow_up of 0.8, 1.2 and 5.1% and bow_down of -3.7, -2.8 and -3.2% at ss_cold, tt and ff_hot.

## Current comparison on the pair drain

In the long-mirror revision xm4's drain sat on the PMOS diode xmp4, and a copy of its current went through xmp4c and the NMOS mirror xmn4 and xmn4c to cmp, where it met the itun copy from xmt4. Those four small devices gave most of the remaining spread, and the nodes d4 and n4 each added a pole to the loop.

xm4's drain current now reaches cmp directly. Both pair drains are cascoded from one gate (xmc4 to cmp, xmc5 to the d5 diode), so their voltages differ only by the log of the current ratio, as they did on matched PMOS diodes (see the note "Weak-inversion pairs: drain-voltage sensitivity"). The cascode gate vcas is a diode (xmcb) fed by a PMOS copy of itun (xmt6) and stands on s, so the pair keeps 0.13 to 0.25 V of drain along the ramp and over the corners. The bias current of xmcb returns through xmfb. The sink xmfb went from 20/1 to 4/1, which raises g4 and with it cmp by 0.10 to 0.16 V. Without that the vtri-side cascode had only 0.02 to 0.13 V of drain at ff_hot.

The copy mirror had a systematic error of about -10% (0.455 against 0.508 uA in xm4 at tt in a DC run), so xmt4 went from 3.55 to 3.28 um to keep the carrier centred. The faster loop allowed xccmp to shrink from 26 to 18 um, which brought the ramps closer to the law. The xmp4 and xmp4c branches are gone and xmt6 adds 0.14 uA, so the supply current fell by 0.7 uA.

| Device | Size | Role |
|---|---|---|
| xmc4, xmc5 | 10/1 NMOS, two fingers | pair cascodes on one gate (vcas) |
| xmt6 | 1/10 PMOS | copy of itun for vcas |
| xmcb | 0.35/10 NMOS | vcas diode, source on s |
| xmfb | 4/1 NMOS | loop sink, was 20/1 |
| xmt4 | 3.28/10 PMOS | itun copy that sets the pair current (0.82 itun) |
| xccmp | 18 by 18 um cap_cmim | loop capacitor, was 26 by 26 um |

The operating point of the follower_loop bench turned out to be sensitive to the width of xmcb. At 0.3 um the tt case at the bottom of the window with the slope down settled with vtri at 0.12 V and about 12 uA in xm5, which the bench servo (5 uA at most) cannot pull back, and the integrator loop then reads 20 dB of DC gain. At 0.4 um the operating point of compander_vref at 4.5 uA failed at ss_cold. Widths of 0.35, 0.45 and 0.5 um converged in every deck of the bench at the three corners, and 0.35 um gives the most drain voltage. The check reran each deck's operating point with the candidate netlist and compared Itri with its set value. It was a script outside CI and is not part of the project.

### Split after the change

A DC run outside CI, different from the one above, holds Itri at 2.375 uA through the servo of the follower_loop fixture with mismatch off in the fixture's own devices and in every block but the integrator. It reads the up and down currents into vtri at both slope levels and takes their harmonic combination over 40 seeds. It gives 4.17% for the long-mirror revision, against 4.27% from the transient samples.

| Group | Size | Share, DC run |
|---|---|---|
| whole integrator | | 2.09% |
| pair (xm4, xm5) | 100/1 | 1.98% |
| slope mirror PMOS (xmpa, xmpb, xmpc) | 2/4 | 1.69% |
| itun mirrors (xmt1 to xmt4, xmk1, xmk2) | 2/10 stacks, 4/10, 3.2/10 | 0.88% |
| slope mirror NMOS (xmna, xmnb) | 1/4 | 0.42% |
| cascodes and their bias (xmc4, xmc5, xmcb, xmt6) | | 0.23% |

The run was made with xmt4 at 3.2 um and was not repeated at 3.28 um. The DC run does not see xccmp. The pair and the slope mirror PMOS are now the largest terms. Larger sizes for both were tried (table below) and cost bow or start-up.

## Trials of the current comparison

| Trial | Result | Bench |
|---|---|---|
| cascodes with vcas from xmcb 0.3/10 on s, xmfb 20/1 | xmc4 at 0.02 to 0.13 V of drain at ff_hot | DC operating point, outside CI |
| vcas from a diode stack to vss (0.3/10 on 1/1), xmt4 3.2 um | pair drains fixed, so the pair loses 60 mV of drain along the ramp and xmc5 has 0.02 V at the bottom at ss_cold. bow_up 1.88, 2.41, 1.99%, bow_down -1.96, -2.54, -2.54%, reversal_top 196.0, 216.5, 179.0 ns at tt, ss_cold, ff_hot | integrator, schematic |
| vcas from xmcb 0.35/10 on s, xmfb 4/1, xmt4 3.2 um | bow_up 1.46, 2.19, 2.26%, bow_down -1.92, -2.53, -2.30%, reversal_top 195.1, 207.8, 178.5 ns. carrier 97.17, 79.60, 112.07 kHz, duty 50.12, 51.36, 48.70%, idd 32.19, 30.57, 33.76 uA | integrator and zero, schematic |
| pair 200/2 | bow_up 2.97%, bow_down -1.61% | integrator, tt, schematic |
| pair 200/2, xmpa, xmpb and xmpc at 4/8 units | bow_up 8.34%, bow_down -2.98% | integrator, tt, schematic |
| pair 160/1.6 | bow_up 2.16%, bow_down -1.67% | integrator, tt, schematic |
| pair 200/1 | bow_up 1.81 and 1.74%, bow_down -2.01 and -2.57% at tt and ss_cold. At ff_hot the triangle stalls with Itri at 14 uA, and the cold start of the startup bench never reaches its third slope edge | integrator and startup, schematic |
| xmt4 3.28 um, xccmp 26 um | bow_up 1.60, 2.09, 3.26%, bow_down -2.14, -2.73, -2.55%, reversal_top 189.2, 215.4, 179.2 ns. carrier 98.37, 80.61, 113.37 kHz | integrator and zero, extracted, and `signoff run signoff/integrator.toml -j 2` |
| xccmp 13 um | bow_up 0.50%, bow_down -1.38% at tt, integrator loop margin 40.8 degrees at tt | integrator and follower_loop, schematic |
| xccmp 18 um | bow_up 0.74%, bow_down -1.52% at tt, integrator loop margin 56.8 degrees or more at the three corners | integrator and follower_loop, schematic |

The pair's gate area bows the rising ramp even with the cascodes, and the d5 family's gate area bows it far more, as in the long-mirror revision. With the pair at 200/1 the ff_hot stall was not analysed further.

## Results

Figures are from `signoff sim signoff/pdm.toml BENCH --corner C --samples 0` with the extracted core (`make layout` first) and the revision as committed. The follower_loop bench always probes the integrator's schematic, because its loop is found by device name.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| zero carrier_khz | 98.13 | 80.47 | 112.99 |
| zero duty_pct | 50.18 | 51.38 | 48.74 |
| zero idd_ua | 32.23 | 30.61 | 33.82 |
| integrator bow_up_pct | 0.83 | 1.71 | 1.61 |
| integrator bow_down_pct | -1.83 | -2.47 | -2.13 |
| integrator reversal_top_ns | 198.5 | 209.8 | 173.8 |
| integrator reversal_bottom_ns | 172.3 | 176.4 | 151.0 |
| steps duty_negative_pct | 11.31 | 10.96 | 10.91 |
| steps duty_positive_pct | 89.94 | 92.57 | 87.72 |
| steps missing_pulses | 0 | 0 | 0 |
| startup start_us | 31.5 | 40.4 | 25.2 |
| follower_loop, integrator loop (deg) | 57.2 | 60.5 | 56.8 |

The integrator run at ss_cold stopped with 'timestep too small' (trouble with node vdd) at 113.6 us, after the measured ramps (60 to 77 us). Its measures still ran, and the ss_cold figures above are read from its log, but signoff reports the three integrator rows at ss_cold as not measured. follower_margin, the least over every loop of the bench, is 55.67 degrees at ff_hot and comes from the compander.

Against the long-mirror revision on the extracted core, bow_up went from 1.2 and 5.1% to 0.83 and 1.61% at tt and ff_hot and from 0.8 to 1.71% at ss_cold. bow_down went from -2.8, -3.7 and -3.2% to -1.83, -2.47 and -2.13% at tt, ss_cold and ff_hot. reversal_top at tt went from 189 to 198.5 ns, close to its limit of 200 ns, and at ss_cold it is still above it.

The drawn core passes DRC, LVS and the rule scripts (`make rules` prints counts of 0), and the planted fault integrating_cap_drawn_short still applies and is caught (`signoff run signoff/integrator.toml -j 2 --only drc,lvs,faults`). The carrier row of signoff/integrator.toml was last run in full with xccmp at 26 um (98.37, 80.61 and 113.37 kHz). With 18 um the same zero bench on the extracted core gives the carrier figures in the table above.

Under mismatch the whole modulator with the extracted core gives a carrier sigma/mean of 0.03005 over 30 samples at tt (mean 98.09 kHz, sigma 2.95 kHz), against 0.043 for the long-mirror revision, so carrier_mismatch still misses its 0.03 by a small margin (`signoff sim signoff/pdm.toml zero --corner tt --samples 30 -j 2`). Two samples stand out (106.35 kHz in sample 14 and 105.87 kHz in sample 16), and the other 28 lie between 92.9 and 101.8 kHz. The same run gives a duty sigma of 0.795 pp, which now meets duty_mismatch_margin (0.85 pp), and at most 34.53 uA of supply current in any sample.

With mismatch only in the integrator, 12 samples at tt give a carrier sigma/mean of 0.0221 (mean 98.91 kHz, zero bench, schematic, project copied by the script that appends mm_ok=0 to every transistor outside the integrator, then `signoff sim signoff/pdm.toml zero --corner tt --schematic --samples 12 -j 2`). Only 12 samples were run, for lack of time, so samples 14 and 16 of the whole run are not covered. The first 12 samples of the whole run give 0.0208, so the integrator still carries almost all of the spread. The integrator-only figure was 0.0427 for the long-mirror revision.

## Open points

- carrier_mismatch misses by 0.00005 (0.03005 against 0.03), and the integrator alone is at 0.0221 over 12 samples against the aim of 0.02. The pair (xm4, xm5) and the slope mirror PMOS (xmpa, xmpb) are the largest terms left. Their gate area bows the rising ramp, and a 200/1 pair stalled the triangle at ff_hot. Neither sample 14 nor sample 16 has been traced to a block.
- bow_down at ss_cold and ff_hot (-2.47 and -2.13%) and reversal_top at ss_cold (209.8 ns) are still outside their limits. reversal_top at tt is 198.5 ns.
- The integrator bench at ss_cold stopped with 'timestep too small' after its measures, so signoff reports its rows there as not measured.
- The notes "Weak-inversion pairs: drain-voltage sensitivity" and "Integrator follower headroom at ff_hot" still describe xm4's drain on the PMOS diode xmp4, which is gone.

## Failures met

- The layout target of the Makefile depended only on the layout script, so `make layout` kept a GDS with the previous device sizes after the netlist changed, and LVS failed on xmn4, xmt4 and xccmp. The GDS now also depends on cells/pdm_integrator.spice, because the script reads every size from it.
- The fault run of integrating_cap_drawn_short reported that no LVS item went from pass to fail. Its unpatched copy already failed LVS on the stale GDS. With the GDS rebuilt the fault is caught (`signoff run signoff/integrator.toml --only drc,lvs,faults`).
- With xmfb at 20/1 the cascode on the vtri side left saturation at ff_hot, because cmp sat only one level-shift VGS above a low g4. xmfb at 4/1 raised cmp.
- The follower_loop operating point failed or latched for two widths of xmcb (see above). The width was chosen by rerunning every operating point of the bench.
- With the pair at 200/1 the triangle stalled at ff_hot and the startup bench failed. The pair went back to 100/1.
