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

Events in the signoff run of this revision
------------------------------------------

The model bench of the signoff run of this revision (``signoff run
signoff/pdm.toml``, build/signoff/pdm, schematic blocks with the extracted
integrator core) prints the same event figures at each corner, with the filter
on the vref follower's reference, the wider span of the thresholds and the
faster output comparison in. The sections above were run on revision aa10545,
before those changes.

.. list-table:: Events in the signoff run, zero input, current noise at the decision (nA rms) with the shot floor and the noise bandwidth
   :header-rows: 1

   * - Event
     - ss_cold
     - tt
     - ff_hot
   * - bottom reversal
     - 1.58 (floor 0.80, 3.23 MHz)
     - 2.08 (floor 1.03, 5.16 MHz)
     - 2.18 (floor 1.02, 4.88 MHz)
   * - rising crossing
     - 7.64 (floor 1.99, 2.75 MHz)
     - 9.09 (floor 2.16, 3.19 MHz)
     - 9.45 (floor 2.06, 2.84 MHz)
   * - top reversal
     - 12.93 (floor 3.39, 4.27 MHz)
     - 16.16 (floor 4.38, 6.90 MHz)
     - 18.26 (floor 4.58, 7.32 MHz)
   * - falling crossing
     - 7.36 (floor 1.90, 2.50 MHz)
     - 10.31 (floor 2.42, 3.98 MHz)
     - 9.01 (floor 1.97, 2.61 MHz)
   * - floors alone (dB)
     - 63.6
     - 62.3
     - 62.7
   * - dr_analytic_db (dB)
     - 51.7
     - 50.3
     - 50.2
   * - dr_db, spectrum of the model's pulse train (dB)
     - 51.5
     - 50.2
     - 50.4

Against the figures above, the top reversal's current noise fell from 20.6
to 16.2 nA at tt and the crossings' from 10.9 and 11.5 to 9.1 and 10.3 nA,
mostly by the filter on vb (design note on the filter on the vref follower's
reference). The floors stand where they stood, near 62 to 64 dB, so the
design's reach at its present currents and bandwidths is unchanged, and each
event is still 2 to 4 times above its floor. The three attempts toward 70 dB
are the design notes on the bias-line filters, the filter on the vref
follower's reference and the top decision's noise bandwidth.

Runs
----

Every figure of the first two sections comes from scripts/noise.py on revision aa10545 with the tt
parameter file (tests/cases/model_tt.params), run from a development
configuration that includes signoff/pdm.toml and adds one command bench with
the five blocks in its cell list, the schematic blocks and the extracted
integrator core::

   signoff sim build/h3/noise.toml noise --corner tt --samples 0 --out build/h3/noise_tt_aa10545
   signoff sim build/h3/noise.toml noise --corner ss_cold --samples 0 --out build/h3/noise_ss_cold_aa10545
   signoff sim build/h3/noise.toml noise --corner ff_hot --samples 0 --out build/h3/noise_ff_hot

The allowances and the scaled bandwidths are arithmetic on the parameter file
and on those figures. The ss_cold and ff_hot runs use the tt parameter file
with the corner's models. The cross-check that follows checks the estimate at
one device on a transistor transient.

Cross-check on transistors
--------------------------

The estimate is checked on transistors at its largest single device, the vref
follower's xmvb in the compander (21.1% of the sampled noise power at tt). The
zero-input bench of the whole modulator runs for 700 us at tt with a seeded
current across xmvb's drain and source (benches/noise_check.sp), and again with
that source at zero. The source is ngspice's trrandom, gaussian samples held for
10 ns, sized to xmvb's drain current density from .noise at the top comparison's
frozen point. That density is 0.369 pA/rtHz and flat within 20% from 50 kHz to
3 MHz. Held samples of 10 ns have a flat density within 3% up to 8 MHz, above the
comparisons' noise bandwidths of 2.6 to 8.3 MHz. trrandom draws from the seed
that the run's header sets, so every run repeats its samples.

The duty of each carrier period, from one rising slope edge to the next, is
taken over the 62 whole periods after 40 us (scripts/pwm.py spread). The
source's share is the difference in power of the spreads of the two runs. The
run without the source spreads by only 0.0001 pp, so the simulator's timing
resolution hides nothing and the source is applied at its real size. The
interval given is the approximate 95% interval of a spread over 62 independent
periods. The estimate's figure takes xmvb alone through the same coherent sum
over the four events as the estimate (scripts/noise.py with --device), from the
same parameter file.

.. list-table:: Cross-check at xmvb, tt, zero input
   :header-rows: 1

   * - Figure
     - Value
   * - duty spread per period, estimate for xmvb alone (pp)
     - 0.142
   * - duty spread per period, measured (pp)
     - 0.097 (0.078 to 0.113)
   * - measured over estimated, rms
     - 0.68
   * - measured with the source ten times larger, referred back (pp)
     - 0.107 (0.086 to 0.125)
   * - duty spread of the run without the source (pp)
     - 0.0001

The estimate reads xmvb 1.46 times high in rms (2.1 times in power), at the
edge of a factor of 1.5, and the interval of the
measurement does not reach the estimate. The run with the source ten times
larger gives the same figure within its interval, so the response is linear and
the difference is not an effect of the source's size. The likely cause is the
estimate's event arithmetic. It takes xmvb's noise at the four decisions from
frozen operating points and in phase, while most of it lies between 80 and
800 kHz, near the carrier, where the follower's response in the running loop
and the phases between events decide how much cancels. The estimate is not
changed to agree. If the other large devices of the follower and the
references are over-read alike, the dynamic range at tt is somewhat better than
the estimate's 48.9 dB, and still far below 70 dB.

Every figure of this section comes from one run on revision 3ac7354, with the
schematic blocks and the extracted integrator core::

   make noise_check

It took 12 minutes, the two transients side by side on one thread each. The
run with the larger source is ``make noise_check NOISE_SCALE=10`` on the same
revision and took as long.
