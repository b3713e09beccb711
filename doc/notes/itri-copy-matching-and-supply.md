# Itri copies, law gain and supply current of the compander

The compander's Itri copies are 4/8 PMOS units in strong inversion. xmpd is one unit at Itri/2, and each of xmph, xmpl and xmpo is two units at Itri. Their drains sit within about 0.1 V of each other, because xmpd's drain is at the expander's cascode and the copies' drains are at the receiving diodes.

## Copy matching

A copy error e (relative) of itri_out moves the zero-input duty by 0.625 e, of itri_high by 0.5625 e and of itri_low by 0.0625 e. An error common to the three copies does not move the duty, because the three coefficients cancel, so the mismatch of xmpd itself leaves the duty alone.

| Figure, tt, 30 samples, schematic | First cut | Now |
|---|---|---|
| sigma of itri_out / Itri at 2.4 uA | 1.46% | 0.41% |
| sigma of itri_high / Itri at 4.275 uA | 1.27% | 0.37% |
| sigma of itri_low / Itri at 0.475 uA | 1.96% | 0.84% |
| root sum of squares of the three duty terms | 1.16 pp | 0.33 pp |
| sigma of the correlated sum of the three duty terms | 0.92 pp | 0.14 pp |

These figures come from a DC Monte Carlo run outside CI with the kit's mos_tt_mismatch library and 30 ngspice seeds, with a 0 V source in series with the expander's cascode to measure Itri. They are not signoff's seeds.

The copies were not changed when the vconst level shift, the copy-gate follower and vb were resized for the ramp bow. With mismatch only in the compander, the zero-input duty has a sigma of 0.077 pp and the carrier a sigma/mean of 0.012 over 10 samples at tt, against 0.08 pp before (`signoff sim signoff/pdm.toml zero --corner tt --schematic --samples 10 -j 2` in a scratch copy of the project with mm_ok=0 on every transistor outside the compander, schematic). The figure before was not run again here.

## Law gain

The carrier depends on Itri/Iconst at a given vtri - vconst. Over the same 30 samples its sigma at Itri = 2.4 uA is 1.19% (4.4% in the first cut). The iconst receiver pair (xmi, xmic) was the largest part of it at 2/4 and is now 10/10. The compressor/expander pair gives about 0.7%. Two earlier sizes of the receiver pair gave 1.56% (4/8) and 1.34% (7/10).

The sigma of Itri at a fixed vtri is 18.6% (15.9% in the first cut). Nearly all of it is the offset of vref, which moves vconst by the same amount and so cancels in the integrator, whose pair compares vtri with vconst.

## Supply current

At Itri = 2.4 uA on the compander bench at tt, the compander itself draws 16.4 uA, against 19.7 uA in the first cut (DC run of the bench with a 0 V source in the compander's vdd, schematic). The four Itri branches at 1:1 became one at Itri/2 and three at Itri. The compressor no longer has its own diode and copy (xmp1, xmp1c, xmn1, xmn1c), because the iconst copy xmpcc feeds the compressor's cascode directly and d1 is the comparison node. The standing current on vref (xmfs) is one unit, and xmg adds half a unit there. The level-shift sink xmflb is one unit. The copy-gate follower costs four units (xmbs) and the drain loop half a unit. The vconst level shift sinks two units (xm1lsb, one unit before the ramp-bow work), which raises the zero bench's supply current at tt from 32.90 to 33.37 uA (`signoff sim signoff/pdm.toml zero --corner tt,ss_cold,ff_hot -j 2 --samples 0`, extracted core). The figure of 16.4 uA above was not measured again.

## Failures met on the way

- The copy-gate loop had 8 to 22 degrees of margin at tt (follower_loop bench, schematic) with all copy gates on pg. The rhigh resistor xrcp (0.5/10) between pg and the copy gates, 6 by 6 um on expd (xcex) and four units in the follower give at least 55 degrees at every corner.
- With the compressor at 450/1, its loop had 37 degrees at tt (follower_loop bench, schematic). xcc1 went from 60 by 60 um to 100 by 100 um, which gives at least 55 degrees at every corner with a one-unit level shift.
- The follower_loop bench's operating point at ss_cold, case integrator bottom_down, settled with vtri at 0.16 V and the integrator's loop latched, so the case gave a loop gain below 1. The copies start at full current from a zero guess. Nodesets on pg, expd, d1 and vconst in the bench move the solution to the intended one.
- The copies' reversal is slower than in the first cut. The integrator bench at tt gives reversal_top_ns 180 and reversal_bottom_ns 173, against 116 and 43 before (schematic). The copy-gate loop crosses over at about 1.4 MHz with Itri at 0.4 uA. Two earlier settings gave 216 and 220 ns (pg loaded by the copies through a 0.5/16 resistor, two units in the follower) and 163 and 154 ns (0.5/6, which left 47 degrees at ff_hot).
- With the extracted core the top reversal reached 212.7 ns at ss_cold, 188.7 ns at tt and 172.7 ns at ff_hot (integrator bench). About 130 ns of it at ss_cold was not the copies. vref moved with a pbias step at the turn and kept the expander current rising after it. The cause and the fix (a capacitor on vb) are in the note "Bow of the triangle", section "Bow of the ramps in the closed loop". The reversal is now 104.1, 111.4 and 96.7 ns at tt, ss_cold and ff_hot (`signoff sim signoff/pdm.toml integrator --corner ss_cold,ff_hot,tt -j 1`, extracted core). With the capacitor resized to 26 um for the window and integrator of the same revision, the third whole run gives 113.5, 118.9 and 99.7 ns. Shorter settings of xrcp (0.5/7, and 0.5/5 with xcex at 8 by 8 um) gained only 20 ns on their own and were not kept.
