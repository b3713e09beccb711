# Weak-inversion pairs: drain-voltage sensitivity

In the first cut the carrier missed its limit of 75 to 125 kHz at both outer corners. The zero bench (schematic) gave about 96 to 101 kHz at tt, but about 40 kHz at ss_cold and 157 to 178 kHz at ff_hot.

The cause is the output conductance of the PDK's weak-inversion NMOS. In DC runs of a single sg13_lv_nmos at W/L 225 (tt, ff at 70 C and ss at 0 C) the current changes by 30 to 40% for 0.35 V of drain voltage, and it does so at L of 1, 2 and 3 um alike, so a longer channel in that range does not help. The law relies on two matched pairs: the compressor and expander (xm1 and xm2), and the two devices of the integrator's pair (xm4 and xm5). In the first cut the drains within each pair sat at different voltages. The compressor's drain was one follower VGS above vconst while the expander's was on the PMOS diode xmpd, and xm4's drain (d4) was set by the follower loop while xm5's was on the PMOS diode xmpa. These voltages moved apart with supply and corner, so the current ratios that set the ramp moved with them.

Every matched pair now has both drains on matched PMOS diodes, and a current-comparison loop sets the current that the pair's gate or source needs. In the compander, the compressor's drain is on xmp1, matched to the expander's xmpd, and a copy of its current is compared with iconst on node cmp1, which drives vconst through the follower xm1ls. In the integrator, xm4's drain is on xmp4, matched to xm5's xmpa, and a copy of its current is compared with 1.13 Itun (xmt4) on node cmp, which drives the sink xmfb. The carrier was then centred between the extreme corners with xmt4. The first whole run after the change gave 76.5 kHz at ss_cold, 98.0 kHz at tt and 118.9 kHz at ff_hot (signoff run, zero bench, schematic).

The integrator's pair later lost the PMOS diode on xm4's drain. Both pair drains are now cascoded from one gate (xmc4 to cmp, xmc5 to the d5 diode), which keeps them within the log of the current ratio of each other, and xm4's own current is compared with the itun copy on cmp (note "Carrier spread under mismatch").
