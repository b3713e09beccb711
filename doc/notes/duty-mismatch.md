# Duty under mismatch

The zero-input duty under mismatch is held by duty_mismatch (sigma at most 1 pp, the specification's row) and duty_mismatch_margin (0.85 pp, the project's row, which leaves room for the extracted core). Both are judged over the 30 mismatch samples of the zero bench at tt.

## History of the figure

| Revision | Duty sigma, 30 samples, tt | Run |
|---|---|---|
| first whole run | 1.64 pp | signoff run, schematic |
| amplifier and ibias fixes | 1.16 pp | signoff run, schematic |
| Itri copies in strong inversion, window receivers 6/6 and 4/8 | 0.935 pp | signoff run, extracted integrator core |
| window, amplifier and output comparator changes below | 0.733 pp | signoff run, extracted integrator core |

The first cut's copies of Itri (8/1 PMOS in moderate inversion) gave about 1 pp alone. They became 4/8 strong-inversion units on a follower-driven gate (note "Itri copies, law gain and supply current of the compander"), which brought the compander's share to 0.08 pp.

## Attempts on the margin row

The row duty_mismatch_margin missed at 0.935 pp after the copies were fixed. With mismatch only in one block (10 samples each, schematic), the window comparator gave 0.586 pp, the amplifier 0.286, the output comparator 0.253, the integrator 0.251 and the compander 0.080.

1. Larger ratio-group units (2/8, 2/16, 1/8) in the window comparator. Each bowed the triangle beyond its rows, because the channel charge of xthmax couples onto pbias (note "Charge of the ithmax source coupling onto pbias"). Not kept.
2. A capacitor on pbias and a ratio group on its own diode. Both moved the bow at ff_hot or the ibias current with the slope (same note). Not kept.
3. Series-parallel units for xthmin and xbias only (four times the area at the same W/L, both stay saturated) and 8/8 itri_high receivers. The window's share fell from 0.586 to 0.403 pp (10 samples, schematic). Kept.
4. The amplifier's feedback device and copy at twice the area (two 5.6/14 in series each, was two 4/10). The amplifier's share fell from 0.286 to 0.210 pp (10 samples, schematic, same draws scaled by the area). Its loop keeps at least 62.7 degrees (amplifier_loop bench).

With all of these and the changes of the same revision in the other blocks, the signoff run of signoff/pdm.toml gives 0.733 pp, so both rows are met.
