static inputs at the full-scale peaks, -2.0 and +2.0 uA, whole modulator
.include sg13g2_stdcell.spice
.include cells/pdm_modulator.spice
.param input_dc=0 tone_amplitude=0 preset=0
.include benches/fixture.cir

.control
save v(pdm) v(xdut.slope) v(vdd)

alterparam input_dc=-2.0u
reset
tran 20n 180u 0 10n
let above = v(xdut.slope) - v(vdd)/2
meas tran tstart when above=0 rise=1 from=40u
meas tran tstop when above=0 rise=6 from=40u
meas tran pdm_avg avg v(pdm) from=tstart to=tstop
meas tran vdd_avg avg v(vdd) from=tstart to=tstop
let duty_negative = 100*pdm_avg/vdd_avg
wrdata full_scale_negative.txt v(pdm) v(xdut.slope)
echo "duty_negative_pct = $&duty_negative"

alterparam input_dc=2.0u
reset
tran 20n 180u 0 10n
let above = v(xdut.slope) - v(vdd)/2
meas tran tstart when above=0 rise=1 from=40u
meas tran tstop when above=0 rise=6 from=40u
meas tran pdm_avg avg v(pdm) from=tstart to=tstop
meas tran vdd_avg avg v(vdd) from=tstart to=tstop
let duty_positive = 100*pdm_avg/vdd_avg
wrdata full_scale_positive.txt v(pdm) v(xdut.slope)
echo "duty_positive_pct = $&duty_positive"
.endc
.end
