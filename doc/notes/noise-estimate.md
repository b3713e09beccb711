# Noise estimate

ngspice has no periodic noise analysis, so the dynamic range of the modulator is an estimate from .noise at frozen operating points and short transients through each decision (scripts/noise.py). Each deck holds vtri with a servo through a 1 F capacitor, so the blocks sit at one point of the carrier period while their noise is computed. The estimate is referred to the input and compared with a full-scale sine of 4 uApp over 100 Hz to 8 kHz. The event budget that follows from it is in doc/noise.rst.

## Method

The in-band terms are the input-referred densities of the amplifier, the Itri copies and the ratio group, averaged over the band. The expander, the vref follower and the references are left out in band, because a slow change in them moves every itri copy, or every threshold and ibias, by the same ratio and leaves the duty unchanged. iconst is counted once, in the capacitor term. The in-band terms and the capacitor term make the white input density (noise_input_pa_rthz) that the model adds at iin.

A period at zero input has four events: the reversal at the bottom, the output crossing on the rising ramp, the reversal at the top and the output crossing on the falling ramp. Each comparison is read at its own decision node (setq_b for the bottom, resetq for the top, decision in the output comparator). The servo holds that node at half the supply, and .noise gives each device's density at the node, which already carries the node's own transfer H(f) from the comparison's itri side.

The same deck then runs a transient. The probe on the comparison's itri side jumps to the far end of the window, settles for 0.6 us and follows the triangle at slope_up_a_s or slope_down_a_s of the parameter file through the decision, while the 1 F holds vtri. The decision node's slew is read where it passes half the supply. The output comparison's probe rises from the bottom of the window to the top and falls again, so both crossings get their own slew. A transient whose decision node never passes the trip level, or passes it the wrong way, fails the estimate.

The slew over the ramp's slope is the large-signal gain G of the event. Every decision node here passes its trip level far more slowly than the small-signal gain predicts (G is 7 to 40% of |H(0)| at tt), because the node leaves its linear range within a few nanoseconds of the ramp. Dividing the node's whole density by the slew would therefore refer a slow error at up to 15 times its real size, while a slow offset of the compared current moves an event by exactly that offset over the slope. Each device's density at the node is therefore divided by the larger of |H(f)| and G. Below the frequency at which |H(f)| falls to G this is the input-referred density, and above it this is the node's output noise over the slew. G is never taken above |H(0)|. The result is integrated from 8 kHz to the end of the sweep (1 GHz), and an event whose last decade holds more than 2% of its variance fails the estimate. The noise bandwidth of an event is the bandwidth over which white input current reaches it whole, computed with the same referral.

A device that reaches more than one event is not counted once at each. The duty error of a period is a weighted sum of the itri errors at the four events, and the weights times the levels at which the events occur sum to zero, so an error that moves every level by the same ratio cancels. The script sums each device's magnitudes at the four events with their weights and delays, integrating the cosine of each delay exactly, so only the change of that device's noise from one event to the next is left. The sum is taken as one independent sample a period and referred into the band. It is shared among the four events in proportion to the variance that each would give alone, and each share is turned into the rms timing error that the model applies at that event (noise_jitter_*_ns).

The capacitor term is the noise current into vtri, taken at the bottom, middle and top of each ramp and integrated over both legs, from crossing to reversal to crossing. Every block device counts: the pair and its follower loop, the slope mirror, the steering and dump devices, and the compander and references through vconst. The servo and the bench's own sources only hold the frozen point and are left out.

## Results

These figures come from a development configuration outside the project's files, which includes signoff/pdm.toml and adds one command bench running `python3 scripts/noise.py tests/cases/model_tt.params` with the five blocks in its cell list:

    signoff sim build/h3/noise.toml noise --corner tt --samples 0 --out build/h3/noise_tt_aa10545

They are estimates with the schematic blocks and the extracted integrator core, on revision aa10545. The ss_cold and ff_hot runs use the same parameter file from tt with the corner's models, so their slopes and levels are those of tt.

| Term at tt | Density (pA/rtHz) | Share |
|---|---|---|
| top reversal, sampled | 44.3 | 59.2% |
| output crossing on the falling ramp, sampled | 26.3 | 20.9% |
| output crossing on the rising ramp, sampled | 21.9 | 14.5% |
| capacitor, both legs | 10.6 | 3.4% |
| bottom reversal, sampled | 6.6 | 1.3% |
| Itri copies, in band | 3.7 | 0.40% |
| ratio group, in band | 2.5 | 0.19% |
| amplifier, in band | 1.1 | 0.04% |
| total | 57.5 | |

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| dynamic range, analytic (dB) | 49.8 | 48.9 | 48.7 |
| white input density (pA/rtHz) | 12.0 | 11.6 | 11.0 |
| jitter at the bottom reversal (ns rms) | 3.40 | 4.02 | 4.06 |
| jitter at the rising crossing (ns rms) | 11.8 | 12.6 | 12.8 |
| jitter at the top reversal (ns rms) | 21.2 | 23.7 | 25.2 |
| jitter at the falling crossing (ns rms) | 13.0 | 15.0 | 13.7 |
| shot-noise floor of the four events (dB) | 63.9 | 62.2 | 62.6 |

The previous method, which integrated each device's input-referred noise flat to ten times the slowest pole of its comparison, gave 46.7 dB at tt. The new figure is only 2.2 dB higher, less than the 8 dB that the flat integration was thought to add, because the real decision nodes pass more bandwidth than their small-signal pole suggests (the top's noise bandwidth is 8.3 MHz against a pole at 3.4 MHz). At the top reversal and the output crossing the largest devices are now the vref follower (xmvb alone is about 21% of each, then xmfl, xmflb, xmr, xmf and xmfx) and the references (xpdiode, xref, xpgen). At the decision nodes most of their noise lies between 80 kHz and 800 kHz, where it changes from one event to the next, so the coherent sum removes only about 5% of the sampled variance.

## Limits of the estimate

- The slew is read on a ramp with vtri frozen, so the slope latch and the integrator do not act during the transient. The decision nodes' delays after the static trip point (104 to 277 ns at tt) are therefore not the window's td_high and td_low, which are measured from the thresholds of a slow ramp to the slope reversing.
- Only magnitudes come from .noise. A device that reaches several events is taken to move them in phase, which holds for the itri path and the references but is not checked for every device.
- vref noise also reaches vtri through vconst and the pair. That part appears in the capacitor term and correlates with the same device's reading error at the comparisons. The two are added in power.
- The noise of the bench's PTAT and reference sources is left out.
- The estimate is made at zero input only.
- On a transistor transient with a seeded noise current across the vref follower's xmvb, the estimate reads that device 1.46 times high in rms (Noise budget by events, section Cross-check on transistors). The other devices are not checked that way.
