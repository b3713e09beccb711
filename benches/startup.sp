cold start and start from vtri at vdd, whole modulator
.include sg13g2_stdcell.spice
.include cells/pdm_modulator.spice
.param input_dc=0 tone_amplitude=0 preset=0
.include benches/fixture.cir
.ic v(xdut.vtri)={preset*vdd}

* start time is taken at the third rising slope edge, which ends the second whole
* carrier period; the cold start counts from the end of the supply ramp
.control
save v(xdut.slope) v(vdd) v(xdut.vtri) v(pdm)

tran 20n 150u 0 10n uic
let above = v(xdut.slope) - v(vdd)/2
meas tran third when above=0 rise=3
let cold = third*1e6 - 10
echo "start_cold_us = $&cold"
set cold_us = "$&cold"

* highest pdm level before the first carrier period, which a class-d stage would pass on
meas tran first when above=0 rise=1
meas tran early_pdm_v max v(pdm) from=0 to=first
echo "early_pdm_v = $&early_pdm_v"
meas tran vdd_first find v(vdd) at=first
echo "vdd_first_v = $&vdd_first"

alterparam preset=1
reset
tran 20n 150u 0 10n uic
let above = v(xdut.slope) - v(vdd)/2
meas tran third when above=0 rise=3
let preset_start = third*1e6
echo "start_vtri_high_us = $&preset_start"

let later = $cold_us
if preset_start > later
  let later = preset_start
end
echo "start_us = $&later"
.endc
.end
