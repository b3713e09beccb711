# Pulses lost at the full-scale peaks

A static input of -2.0 uA, the peak of the 4 uApp full scale, gives no pulse at any corner, and +2.0 uA gives no gap at ss_cold and tt (zero bench, `make transfer`, schematic blocks with the extracted integrator core). The slope of the transfer from 1.2 to 1.6 uA puts the duty there at about 1.5% (tt and ff_hot) and 0.8% (ss_cold) of a 10 us period, so the pulses that are lost would be 140 to 160 ns wide, and at ss_cold +2.0 uA lies past the top of the window.

The output comparator takes 245 to 343 ns to respond at tt (td_rise and td_fall of the output comparator bench in the signoff run), longer than these pulses. The decision node was not probed for a pulse that short, so this is the likely cause and not a shown one. The window's span was sized for the full scale with the comparators' overshoot (PDM modulator architecture, section Currents), which leaves no room for a minimum pulse width.

Fix, not made in this revision: widen the thresholds' span so that the full-scale peak stays about 2% of a period inside the window, or speed up the output comparison at low overdrive. The datasheet states the clipping as a limit, and signoff/pending lists it.
