output comparator delays against the input copy level

.include sg13g2_stdcell.spice

.param level=2.375u
.param ilow=0.4u ihigh=4.4u slew=0.76
.param tstart=14u
.param tpeak={tstart + (ihigh - ilow)/slew}
.param tend={2*tpeak - tstart}

* supply
vdd vsupply 0 pwl(0 0 10u {vdd})
rsupply vsupply vdd 10
vblock vdd vdd_block 0

* bias references
ibias_n vdd nbias 0.475u
rbias_n nbias 0 1g
cbias_n nbias 0 0.5p
xbias_n nbias nbias 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibias_p pbias 0 0.475u
rbias_p pbias 0 1g
cbias_p pbias 0 0.5p
xbias_p pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* triangle into itri_out
* itri starts above every input level, which clears the power-on hold before the triangle
itri vdd itri_source pwl(0 {ihigh} 11u {ihigh} 12u {ilow} {tstart} {ilow} {tpeak} {ihigh} {tend} {ilow})
ritri itri_source 0 100meg
citri itri_source 0 0.2p
vitri itri_source itri_out 0

* input copy sink
* the pin currents are sensed, so td counts from the crossing the block actually sees
iiin iin_source 0 {level}
riin iin_source 0 100meg
ciin iin_source 0 0.2p
viin iin_copy iin_source 0

xdut vdd_block 0 itri_out iin_copy pdm pdm_b nbias pbias pdm_output_comparator

* loads
xbuffer pdm_buffered pdm vdd 0 sg13g2_buf_4
xwire pdm 0 cparasitic c=20f
xbuffer_load pdm_buffered 0 cparasitic c=20f
xwire_b pdm_b 0 cparasitic c=10f

.save v(pdm) v(vdd) i(vitri) i(viin) i(vblock)

.control
set levels = ( 0.775u 1.575u 2.375u 3.175u 3.975u )
set names = ( m1p6 m0p8 zero p0p8 p1p6 )
let index = 1
let valid = 0
let skew = 0
let diff_max = -1
let diff_min = 1

foreach value $levels
  alterparam level = $value
  reset
  tran 2n 26u 0 2n

  let difference = i(vitri) - i(viin)
  let pdm_mid = v(pdm) - 0.5*v(vdd)
  let t_up = -1
  let t_down = -1
  let t_fall = -1
  let t_rise = -1
  meas tran t_up when difference=0 rise=1 from=13u to=19.2u
  meas tran t_down when difference=0 fall=1 from=19.3u
  meas tran t_fall when pdm_mid=0 fall=1 from=13u
  meas tran t_rise when pdm_mid=0 rise=1 from=13u

  if t_up > 0 and t_down > 0 and t_fall > t_up and t_rise > t_down
    let td_fall = (t_fall - t_up)*1e9
    let td_rise = (t_rise - t_down)*1e9
    let edge_difference = td_fall - td_rise
    if index = 3
      echo "td_rise_ns = $&td_rise"
      echo "td_fall_ns = $&td_fall"
    else
      echo "td_rise_$names[$&index]_ns = $&td_rise"
      echo "td_fall_$names[$&index]_ns = $&td_fall"
    end
    if abs(edge_difference) > skew
      let skew = abs(edge_difference)
    end
    if edge_difference > diff_max
      let diff_max = edge_difference
    end
    if edge_difference < diff_min
      let diff_min = edge_difference
    end
    let valid = valid + 1
    if index = 3
      let idd = -1
      * one triangle period, block pin only, bench sources excluded
      meas tran idd avg i(vblock) from=14u to=24.526u
      if idd > 0
        let idd_ua = idd*1e6
        echo "idd_ua = $&idd_ua"
      end
    end
  else
    echo "level $names[$&index]: an edge is missing"
  end
  let index = index + 1
end

if valid = 5
  let skew_ns = skew
  let skew_span_ns = diff_max - diff_min
  echo "skew_ns = $&skew_ns"
  echo "skew_span_ns = $&skew_span_ns"
end
.endc

.end
