# Filter on the vref follower's reference

vref's noise moves every Itri copy at once, by dvref/nUT, because vtri is held by the capacitor to vss. Before this change the flipped voltage follower's reference vb, made by xmvb into the diode xmr, carried the noise of both devices and of pbias straight to xmf's gate, and xmvb alone was the largest device in the sampled noise (36% at tt). vb is now filtered outside the follower loop. A resistor of rhigh (xrvb, 0.5/368, about 1.2 MOhm) takes vb to xmf's gate (vbf), and a 70 by 70 um cap_cmim (xcvbf, 7.35 pF) holds vbf to vss. With xmr's own 240 kOhm the pole is near 17 kHz. xmf's gate draws no current, so vref's dc level is unchanged, and the follower loop is unchanged because vbf is its reference input.

The netlist names xmvb and vb are kept, so the transistor cross-check (`make noise_check`) still injects across xmvb's drain and source.

## Figures

Schematic blocks and extracted integrator core.

```
signoff sim build/h5/noise.toml noise --corner tt --samples 0 --out build/h5/noise_tt_a2
signoff sim signoff/pdm.toml model --corner tt --samples 0 --out build/h5/model_tt_a2
```

| Figure at tt | Before (d6f95c3) | vb filter |
|---|---|---|
| dr_analytic_db, tt parameter file | 47.0 | 51.6 |
| dr_analytic_db, model bench | | 51.6 |
| dr_db, model bench | | 51.4 |
| thd_pct, model bench | | 0.50 |
| gain_error_pct, model bench | | 0.83 |

| Device | Share of the sampled noise at tt, before (%) | With the vb filter (%) |
|---|---|---|
| xmvb | 36.3 | below 1 |
| xmr | 14.6 | below 1 |
| xmfl | 6.2 | 17.4 |
| xmflb | 5.8 | 16.3 |
| xmf | 5.1 | 14.8 |
| xmfx | 4.6 | 13.0 |
| xiin_copy1, xiin_copy2 (output comparator) | 2.1 | 6.3 |
| xref, xthmax, xpdiode | 12.6 | 8.2 |

The model bench was run at tt only with this change alone. The rows at the other corners were run on the next change, which contains this one (note "Level shift of the vref follower").

## Filter on iin_copy

A filter on iin_copy was weighed and not built. A resistor in the gates of the iin_copy copies (xiin_copy1, xiin_copy2), with their own 3 pF of gate, gives 30 to 100 kHz only at 0.5 to 1.6 MOhm, and its thermal noise reaches the copies' current through their gm (about 35 uS at 1.2 uA) as 3 to 5 pA/rtHz in band, which is as much as the whole 70 dB budget allows at the input. A capacitor on the diode node instead needs gm over 2 pi f, about 220 pF at 50 kHz. The copies' own channel noise, which no gate filter removes, is what the output comparison samples from that side (6.3% at tt), and the diode side and the amplifier stay below 0.1%.
