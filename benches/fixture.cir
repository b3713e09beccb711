* whole modulator on the bench; the deck sets input_dc, tone_amplitude and preset
* the datasheet's sweeps move the bias currents, the source impedance and the ramp
.param iref_scale=1 itun_scale=1 rsource=100meg ramp=10u

* supply ramp through 10 ohm, or already up where preset is 1
vsupply supply 0 pwl(0 {preset*vdd} {ramp} {vdd})
rsupply supply vdd 10

* bench currents, norton from vdd, ramped with the supply
iref vdd iref pwl(0 {preset*0.475u*iref_scale} {ramp} {0.475u*iref_scale})
rref iref 0 1g
cref iref 0 0.5p
bitun vdd itun i=570n*itun_scale*(temper+273.15)/300.15*min(max(time/ramp, preset), 1)
ritun itun 0 1g
citun itun 0 0.5p
iin vdd iin sin({input_dc} {tone_amplitude} 1k)
rin iin 0 {rsource}
cin iin 0 2p

xdut vdd 0 iref itun iin pdm pdm_b pdm_modulator

* pdm drives a kit buffer and its wire
xload load pdm vdd 0 sg13g2_buf_4
xwire pdm 0 cparasitic c=20f
