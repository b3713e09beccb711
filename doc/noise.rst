Noise budget by events
======================

Events of one period
--------------------

The modulator samples its wideband noise at four events a period: the reversal
at the bottom, the output crossing on the rising ramp, the reversal at the top
and the output crossing on the falling ramp. An itri error at an event moves
the pulse area of that period. A reversal that comes late by its error over the
slope lengthens the period on both ramps, and a crossing moves its own edge.
The area error of one period, referred to the input through the duty gain, is
one current sample a period, so the in-band noise is sigma(di) sqrt(2B/fc) for
a band B and a carrier fc. The input-current weight of each event's itri error
is about 0.47 at the reversals and 0.44 and 0.50 at the rising and falling
crossings (tt parameter file).

The stretch row of 70 dB over 100 Hz to 8 kHz against a 4 uApp sine allows
sigma(di) = 1.11 nA at tt. Shared equally among the four events, that is an
itri error of 1.1 to 1.25 nA rms at each decision, or a timing error of about
1.4 to 1.5 ns rms at the ramp's 0.77 to 0.87 nA/ns.

The estimate (design note on the noise estimate) gives each event's current
noise at its decision from the decision node's noise and the node's slew on a
ramp at the triangle's slope. The noise bandwidth is the bandwidth over which
white input current reaches the event whole.

.. list-table:: Events at tt, zero input
   :header-rows: 1

   * - Event
     - Current noise at the decision (nA rms)
     - Jitter (ns rms)
     - Noise bandwidth (MHz)
     - Shot floor (nA rms)
     - Allowance for 70 dB (nA rms)
   * - bottom reversal
     - 3.08
     - 4.02
     - 5.73
     - 1.31
     - 1.17
   * - rising crossing
     - 10.9
     - 12.6
     - 2.61
     - 1.99
     - 1.25
   * - top reversal
     - 20.6
     - 23.7
     - 8.27
     - 4.76
     - 1.18
   * - falling crossing
     - 11.5
     - 15.0
     - 3.10
     - 2.17
     - 1.11

The events together with the in-band terms and the capacitor give a dynamic
range of 48.9 dB at tt, 49.8 dB at ss_cold and 48.7 dB at ff_hot. Every event
is 2.6 to 17 times over its allowance. The top reversal carries 59% of the
noise power, and the two crossings 35%.

Terms that no filter removes
----------------------------

The shot floor is the shot noise of the two compared currents at each decision
(an Itri copy and the threshold, or itri_out and iin_copy), 2qI each, over the
event's noise bandwidth. Filtering the steady lines (thresholds, ibias, iconst,
the bias rails and vconst) removes the rest of the sampled noise at best, and
leaves this floor.

The four floors alone give 62.2 dB at tt (63.9 dB at ss_cold, 62.6 dB at
ff_hot) at the present bandwidths. The window delay rows allow td_high and
td_low up to 200 ns, against 99 and 105 ns at tt. If the window comparisons
were slowed to that limit and their noise bandwidths fell in proportion to
their delay, the top's bandwidth would be about 4.1 MHz and the bottom's 3.0 MHz,
and the floors would give about 64 dB. This scaling is arithmetic on the tt
figures, not a run. The output comparison has no delay row of its own, and its
delay sets the shortest pulse at the full-scale peaks, so its bandwidth is kept.

At the present currents the design can therefore reach about 62 to 64 dB if
every steady line were quiet, and less with the copies' mirror noise and the
capacitor term beside the floor. 70 dB needs either noise bandwidths of a few
hundred kilohertz at the reversals (delays near 1 us) or several times the
current at every compared node.

Runs
----

Every figure above comes from scripts/noise.py on revision aa10545 with the tt
parameter file (tests/cases/model_tt.params), run from a development
configuration that includes signoff/pdm.toml and adds one command bench with
the five blocks in its cell list, the schematic blocks and the extracted
integrator core::

   signoff sim build/h3/noise.toml noise --corner tt --samples 0 --out build/h3/noise_tt_aa10545
   signoff sim build/h3/noise.toml noise --corner ss_cold --samples 0 --out build/h3/noise_ss_cold_aa10545
   signoff sim build/h3/noise.toml noise --corner ff_hot --samples 0 --out build/h3/noise_ff_hot

The allowances and the scaled bandwidths are arithmetic on the parameter file
and on those figures. The ss_cold and ff_hot runs use the tt parameter file
with the corner's models. The estimate has not been checked against a
transistor transient with a seeded noise source.
