# Ratioed mirrors drawn as units

The first drawing of the integrator core matched the schematic in LVS, yet the carrier at tt came out 101.7 kHz on the extracted core against 98.0 kHz on the schematic (signoff sim, zero bench, tt). The integrator bench at tt gave a rising slope of 0.895 uA/us on the extracted core against 0.803 uA/us on the schematic, while the falling slope moved by less than 2%.

The layout drew the 4/4 slope-mirror output (xmpb) as two 2/4 units beside the 2/4 diode, so that the mirror could be placed common-centroid. LVS merges parallel devices, so the match held. The PSP model, however, gives a single 4 um finger a different threshold from two 2 um fingers (narrow-width effect), and the ratio of the schematic's mirror was about 6% away from 2. The rising ramp, which is the difference of twice the pair current and the pair current, took that error twice over.

Every ratioed mirror is now written in the schematic as fingers or repeated instances of one unit, exactly as it is drawn, so the schematic and the extracted core agree on the ratio.
