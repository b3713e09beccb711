# Noise estimate

ngspice has no periodic noise analysis, so the dynamic range of the modulator is an estimate from .noise at frozen operating points (scripts/noise.py). Each deck holds vtri with a servo through a 1 F capacitor, so the blocks sit at one point of the carrier period while their noise is computed. The estimate is referred to the input and compared with a full-scale sine of 4 uApp over 100 Hz to 8 kHz.

## Method

The in-band terms are the input-referred densities of the amplifier, the Itri copies and the ratio group, averaged over the band. The expander, the vref follower and the references are left out in band, because a slow change in them moves every itri copy, or every threshold and ibias, by the same ratio and leaves the duty unchanged. iconst is counted once, in the capacitor term.

Each comparison (the output crossing and both reversals) is read at its own decision node: resetq for the top, setq_b for the bottom and decision in the output comparator. The servo holds that node at half the supply, so the gain stage is at its trip point. The input is the comparison's itri side (itri_high, itri_low or itri_out), and the slowest pole is the 3 dB corner of the transfer from that input to the decision node. Each device's noise is referred to the input at every frequency and integrated from 8 kHz up to ten times that pole.

A device that reaches more than one comparison is not counted once at each. A period at zero input has four events (bottom reversal, rising crossing, top reversal, falling crossing), and the duty error is a weighted sum of the itri errors at those events. The weights times the levels at which the events occur sum to zero, so an error that moves every level by the same ratio cancels. The script sums each device's magnitudes at the four events with their weights and delays, and only the change of that device's noise from one event to the next is left. The magnitudes of one device at the three comparisons scale with the levels (Ithmax, Ibias, Ithmin) for the vref follower, the expander and the references, which supports taking them in phase. The sum is taken as one independent sample a period and referred into the band. The result is shared among the comparisons in proportion to the variance that each would give alone.

The capacitor term is the noise current into vtri, taken at the bottom, middle and top of each ramp and integrated over both legs, from crossing to reversal to crossing. Every block device counts: the pair and its follower loop, the slope mirror, the steering and dump devices, and the compander and references through vconst. The servo and the bench's own sources only hold the frozen point and are left out.

## Results at tt

These figures are an estimate from the development noise bench at tt (a command bench running `python3 scripts/noise.py tests/cases/model_tt.params`) on revision d5627fb, with the schematic blocks and the extracted integrator core.

| Term | Density (pA/rtHz) | Share |
|---|---|---|
| top reversal, sampled | 55.7 | 57.6% |
| output crossing, sampled | 44.8 | 37.3% |
| bottom reversal, sampled | 11.9 | 2.6% |
| capacitor, both legs | 10.6 | 2.1% |
| Itri copies, in band | 3.7 | 0.25% |
| ratio group, in band | 2.5 | 0.12% |
| amplifier, in band | 1.1 | 0.02% |
| total | 73.4 | |

| Figure | Value |
|---|---|
| dynamic range | 46.7 dB |
| in-band noise | 6.5 nA rms |
| slowest pole, top reversal | 3.38 MHz |
| slowest pole, output crossing | 522 kHz |
| slowest pole, bottom reversal | 1.72 MHz |
| sampled noise alone, top reversal | 26.6 nA rms |
| sampled noise alone, output crossing | 15.0 nA rms |
| sampled noise alone, bottom reversal | 5.6 nA rms |
| capacitor noise current at mid window, rising and falling | 1.32 and 1.23 pA/rtHz |

The model bench of the whole signoff run on the revision that carries this note gives the same terms at tt, and 46.73 dB at ss_cold and 46.72 dB at ff_hot. The dynamic range is far below the 70 dB of the specification's stretch row. The main term is the wideband noise that the top reversal samples. In its spectra the largest single device is the window's threshold source (xthmax), whose white noise is integrated up to 34 MHz. The vref follower (xmvb, xmfl, xmflb, xmr, xmf, xmfx) and the references (xpdiode, xref, xpgen) follow. Their noise lies mostly between 100 kHz and a few megahertz, so it changes from one event to the next and the loop does not cancel it. Below about 100 kHz the coherent sum removes most of their contribution. The same devices make most of the crossing term. The capacitor noise current is about five times the shot noise of the capacitor current. About half of its power in the spectra comes from the references and the vref follower, which reach vtri through vconst, and most of the rest from the slope mirror and its diodes.

## Limits of the estimate

- Integrating to ten times the slowest pole without the comparison's own roll-off counts up to about 6.4 times the power of a white source that a single-pole comparison would see, so the sampled terms are pessimistic.
- Only magnitudes come from .noise. A device that reaches several comparisons is taken to move them in phase, which holds for the itri path and the references but is not checked for every device.
- vref noise also reaches vtri through vconst and the pair. That part appears in the capacitor term and correlates with the same device's reading error at the comparisons. The two are added in power.
- vtri is held by 1 F in the comparison decks, so the expander's gate capacitance does not couple vref onto vtri there.
- The noise of the bench's PTAT and reference sources is left out.
- The estimate is made at zero input only.
