triangle loop of compander, integrator and window comparator
.include sg13g2_stdcell.spice

* supply, 10 us ramp through 10 ohm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

* bench currents, norton from vdd
iref vdd iref pwl(0 0 10u 0.475u)
rref iref 0 1g
cref iref 0 0.5p
bitun vdd itun i=570n*(temper+273.15)/300.15*min(time/10u, 1)
ritun itun 0 1g
citun itun 0 0.5p

* blocks; itri_out goes into a receiving diode like the output comparator's
xwindow vdd 0 iref itri_high itri_low iconst ibias slope slope_b nbias pbias pdm_window_comparator
xcompander vdd 0 iconst vconst vtri itri_high itri_low itri_out nbias pbias pdm_compander
xintegrator vdd 0 itun vconst vtri slope slope_b pdm_integrator
vsense itri_out out_diode 0
xout_a1 out_diode out_diode oa1 0 sg13_lv_nmos w=4u l=10u as=0.76p ad=1.36p ps=4.38u pd=8.68u
xout_a2 oa1 out_diode oa2 0 sg13_lv_nmos w=4u l=10u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xout_a3 oa2 out_diode 0 0 sg13_lv_nmos w=4u l=10u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xout_b1 out_diode out_diode ob1 0 sg13_lv_nmos w=4u l=10u as=0.76p ad=1.36p ps=4.38u pd=8.68u
xout_b2 ob1 out_diode ob2 0 sg13_lv_nmos w=4u l=10u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xout_b3 ob2 out_diode 0 0 sg13_lv_nmos w=4u l=10u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xbias ibias ibias 0 0 sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* slopes between 3 and 7 units, the bow from each half, and the reversal from the slope
* edge to the turn of itri
.control
save i(vsense) v(slope) v(vdd) v(pbias) v(xcompander.vref)
tran 20n 160u 0 10n
wrdata triangle.txt i(vsense) v(slope)
let itri = i(vsense)*1e6
let edge = v(slope) - v(vdd)/2
meas tran t_fall when edge=0 fall=1 from=60u
meas tran t_rise when edge=0 rise=1 from=t_fall
meas tran t_next when edge=0 fall=1 from=t_rise
meas tran up_low when itri=1.425 rise=1 from=t_rise
meas tran up_mid when itri=2.375 rise=1 from=t_rise
meas tran up_high when itri=3.325 rise=1 from=t_rise
meas tran down_high when itri=3.325 fall=1 from=t_fall
meas tran down_mid when itri=2.375 fall=1 from=t_fall
meas tran down_low when itri=1.425 fall=1 from=t_fall
meas tran itri_peak max itri from=t_fall to=t_rise
meas tran t_peak max_at itri from=t_fall to=t_rise
meas tran itri_min min itri from=t_rise to=t_next
meas tran t_min min_at itri from=t_rise to=t_next
* pbias and vref over the period and over the middle of each ramp
meas tran pbias_pp pp v(pbias) from=t_fall to=t_next
meas tran vref_pp pp v(xcompander.vref) from=t_fall to=t_next
meas tran pbias_down_max max v(pbias) from=down_high to=down_low
meas tran pbias_down_min min v(pbias) from=down_high to=down_low
meas tran pbias_up_max max v(pbias) from=up_low to=up_high
meas tran pbias_up_min min v(pbias) from=up_low to=up_high
meas tran vref_down_max max v(xcompander.vref) from=down_high to=down_low
meas tran vref_down_min min v(xcompander.vref) from=down_high to=down_low
meas tran vref_up_max max v(xcompander.vref) from=up_low to=up_high
meas tran vref_up_min min v(xcompander.vref) from=up_low to=up_high
let slope_up = 1.9/((up_high - up_low)*1e6)
let slope_down = 1.9/((down_low - down_high)*1e6)
let bow_up = 100*(1 - (up_mid - up_low)/(up_high - up_mid))
let bow_down = 100*(1 - (down_low - down_mid)/(down_mid - down_high))
let reversal_top = (t_peak - t_fall)*1e9
let reversal_bottom = (t_min - t_rise)*1e9
echo "slope_up_ua_us = $&slope_up"
echo "slope_down_ua_us = $&slope_down"
echo "bow_up_pct = $&bow_up"
echo "bow_down_pct = $&bow_down"
echo "reversal_top_ns = $&reversal_top"
echo "reversal_bottom_ns = $&reversal_bottom"
echo "itri_peak_ua = $&itri_peak"
echo "itri_min_ua = $&itri_min"
let pbias_pp_mv = pbias_pp*1e3
let pbias_high = pbias_down_max
if pbias_up_max > pbias_high
  let pbias_high = pbias_up_max
end
let pbias_low = pbias_down_min
if pbias_up_min < pbias_low
  let pbias_low = pbias_up_min
end
let pbias_ramps_pp_mv = (pbias_high - pbias_low)*1e3
let vref_high = vref_down_max
if vref_up_max > vref_high
  let vref_high = vref_up_max
end
let vref_low = vref_down_min
if vref_up_min < vref_low
  let vref_low = vref_up_min
end
let vref_ramps_pp_mv = (vref_high - vref_low)*1e3
let vref_pp_mv = vref_pp*1e3
echo "pbias_pp_mv = $&pbias_pp_mv"
echo "vref_pp_mv = $&vref_pp_mv"
echo "pbias_ramps_pp_mv = $&pbias_ramps_pp_mv"
echo "vref_ramps_pp_mv = $&vref_ramps_pp_mv"
.endc
.end
