vdd vdd 0 {vdd}

* bench currents, norton from vdd
iref vdd iref 0.475u
rref iref 0 1g
cref iref 0 0.5p
bitun vdd itun i=570n*(temper+273.15)/300.15
ritun itun 0 1g
citun itun 0 0.5p
isig vdd iin dc 0 ac 1
rsig iin 0 100meg
csig iin 0 2p

* blocks
xwindow vdd 0 iref itri_high itri_low iconst ibias slope_window slope_window_b nbias pbias pdm_window_comparator
xcompander vdd 0 iconst vconst vtri itri_high itri_low itri_out nbias pbias pdm_compander
vcapacitor vtri vtri_integrator 0
xintegrator vdd 0 itun vconst vtri_integrator slope slope_b pdm_integrator
xamplifier vdd 0 iin ibias iin_copy nbias pbias pdm_input_amplifier
vsense itri_out itri_diode 0
xcomparator vdd 0 itri_diode iin_copy pdm pdm_b nbias pbias pdm_output_comparator

* wire loads as in the top level
xwire_iconst iconst 0 cparasitic c=15f
xwire_ibias ibias 0 cparasitic c=25f
xwire_itri_high itri_high 0 cparasitic c=15f
xwire_itri_low itri_low 0 cparasitic c=15f
xwire_itri_out itri_diode 0 cparasitic c=25f
xwire_iin_copy iin_copy 0 cparasitic c=20f
xwire_nbias nbias 0 cparasitic c=40f
xwire_pbias pbias 0 cparasitic c=40f
xwire_pdm pdm 0 cparasitic c=20f

* the latch outputs load only their wires, because the integrator is steered by the bench
xslope_load slope_window 0 cparasitic c=10f
xslope_b_load slope_window_b 0 cparasitic c=10f
vslope slope 0 {slope_level*vdd}
vslope_b slope_b 0 {(1-slope_level)*vdd}

* ac probes for the input-referred densities, no dc current
iprobe_vtri 0 vtri dc 0 ac 1
iprobe_out 0 itri_diode dc 0 ac 1
iprobe_copy iin_copy 0 dc 0 ac 1
iprobe_high 0 itri_high dc 0 ac 1
iprobe_low 0 itri_low dc 0 ac 1

.nodeset v(vtri)=0.3
.nodeset v(xcompander.pg)=0.45 v(xcompander.expd)=0.65 v(xcompander.d1)=0.8 v(vconst)=0.3
* vbf sits behind 1.2 MOhm and its capacitor, and at ff_hot the dc solution without a start
* near vb met a singular matrix in gmin stepping in the capacitor points
.nodeset v(xcompander.vbf)=0.4
.nodeset v(xintegrator.vcas)=0.53 v(xintegrator.s)=0.155 v(xintegrator.cmp)=0.7 v(xintegrator.g4)=0.24
