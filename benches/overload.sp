overload at twice the full-scale peak of either sign and recovery, whole modulator from a preset start
.include sg13g2_stdcell.spice
.include cells/pdm_modulator.spice
.param input_dc=0 tone_amplitude=0 preset=1
.include benches/fixture.cir

* overload pulses beside the fixture's input source; the ammeter gives the post script their edges
.param overload=4u edge=100n hold=60u t_positive=100u t_negative=260u
iextra vdd extra pwl(0 0 {t_positive} 0 {t_positive + edge} {overload} {t_positive + hold} {overload}
+ {t_positive + hold + edge} 0 {t_negative} 0 {t_negative + edge} {-overload} {t_negative + hold} {-overload}
+ {t_negative + hold + edge} 0)
vextra extra iin 0

* vtri is held below the window while the operating point is found, and the latch reset,
* so the first ramp starts at once
.ic v(xdut.vtri)=0.2
.nodeset v(xdut.slope)=0 v(xdut.slope_b)={vdd}

.control
save v(pdm) v(xdut.slope) i(vextra)
tran 20n 420u 0 10n
wrdata overload.txt v(pdm) v(xdut.slope) i(vextra)
.endc
.end
