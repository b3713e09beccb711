zero input, whole modulator
.include sg13g2_stdcell.spice
.include cells/pdm_modulator.spice
.param input_dc=0 tone_amplitude=0 preset=0
.include benches/fixture.cir

.control
save v(pdm) v(xdut.slope) i(vsupply) v(vdd) v(iin)
tran 20n 180u 0 10n
let above = v(xdut.slope) - v(vdd)/2
meas tran tstart when above=0 rise=1 from=40u
meas tran tstop when above=0 rise=6 from=40u
let carrier = 5/(tstop - tstart)/1e3
meas tran pdm_avg avg v(pdm) from=tstart to=tstop
meas tran vdd_avg avg v(vdd) from=tstart to=tstop
meas tran isupply avg i(vsupply) from=tstart to=tstop
meas tran iin_v avg v(iin) from=tstart to=tstop
let duty = 100*pdm_avg/vdd_avg
let idd = -1e6*isupply
echo "carrier_khz = $&carrier"
echo "duty_pct = $&duty"
echo "idd_ua = $&idd"
echo "iin_v = $&iin_v"
.endc
.end
