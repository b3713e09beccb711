cold start on a 1 ms ramp of the supply and the bench currents, whole modulator
.include sg13g2_stdcell.spice
.include cells/pdm_modulator.spice
.param input_dc=0 tone_amplitude=0 preset=0
.include benches/fixture.cir
.param ramp=1m

.control
save v(xdut.slope) v(vdd) v(pdm)
tran 20n 1.2m 0 10n uic
wrdata startup_slow.txt v(xdut.slope) v(vdd) v(pdm)
let above = v(xdut.slope) - v(vdd)/2

* below about 0.1 V of supply, slope and pdm sit between the rails in no logic state,
* so their edges are only counted from there
meas tran alive when v(vdd)=0.1 rise=1

* first rising slope edge, first reversal at the top, and the third rising edge,
* which ends two whole carrier periods
meas tran first when above=0 rise=1 from=alive
meas tran vdd_first find v(vdd) at=first
let first_us = first*1e6
echo "first_us = $&first_us"
echo "vdd_first_v = $&vdd_first"
meas tran reversal when above=0 fall=1 from=first
meas tran vdd_reversal find v(vdd) at=reversal
let reversal_us = reversal*1e6
echo "reversal_us = $&reversal_us"
echo "vdd_reversal_v = $&vdd_reversal"
meas tran third when above=0 rise=3 from=alive
meas tran vdd_third find v(vdd) at=third
let third_us = third*1e6
echo "third_us = $&third_us"
echo "vdd_third_v = $&vdd_third"

* pdm before the first rising slope edge, and its first rise above half the supply,
* which in a normal start is the first pulse of the first carrier period
meas tran early_pdm_v max v(pdm) from=0 to=first
echo "early_pdm_v = $&early_pdm_v"
let pdm_above = v(pdm) - v(vdd)/2
meas tran vdd_pdm_early find v(vdd) when pdm_above=0 rise=1 from=alive to=first
meas tran pdm_rise when pdm_above=0 rise=1 from=alive
meas tran vdd_pdm_rise find v(vdd) at=pdm_rise
let pdm_rise_us = pdm_rise*1e6
echo "pdm_rise_us = $&pdm_rise_us"
echo "vdd_pdm_rise_v = $&vdd_pdm_rise"

* time that pdm spends high before the first reversal at the top, which ends the first ramp
let pdm_high = pdm_above gt 0
meas tran pdm_high_s integ pdm_high from=alive to=reversal
let pdm_high_us = pdm_high_s*1e6
echo "pdm_high_us = $&pdm_high_us"

* five periods near the end, once the supply has been up for 130 us
meas tran tstart when above=0 rise=1 from=1.13m
meas tran tstop when above=0 rise=6 from=1.13m
let carrier_end = 5/(tstop - tstart)/1e3
meas tran pdm_avg avg v(pdm) from=tstart to=tstop
meas tran vdd_avg avg v(vdd) from=tstart to=tstop
let duty_end = 100*pdm_avg/vdd_avg
echo "carrier_end_khz = $&carrier_end"
echo "duty_end_pct = $&duty_end"
.endc
.end
