.subckt pdm_window_comparator vdd vss iref itri_high itri_low iconst ibias slope slope_b nbias pbias

* reference
* iref enters through a cascode diode so that the pbias copy sees the unit diode's drain voltage
xref nbias nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefcas iref iref nbias vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgen pgen nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpgencas pbias iref pgen vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ratio group 0.7:2:5:9.29
* xbias is two parallel pairs of series units, four times a unit's area at its w/l, and xthmin a pair
* and a stack of five, seven times, because they set the zero-input duty under mismatch
* xconst is four parallel pairs of series units, four times a unit's area at its w/l, because the
* slope of itri follows iconst while the thresholds set the span, so its own mismatch is the carrier's
xconsta const_a pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=4 as=2.72p ad=2.72p ps=19.36u pd=19.36u
xconstac iconst pbias const_a vdd sg13_lv_pmos w=8u l=4u ng=4 as=2.72p ad=2.72p ps=19.36u pd=19.36u
xthmina thmin_a pbias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthminac low pbias thmin_a vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ithmin is 0.7 of a unit, half a unit from two units in series and a fifth from five, so that
* the span of the thresholds is 7.3% wider than 1 to 9 units about the same middle and the
* triangle passes the full-scale peaks at every corner
xthminb1 thmin_b1 pbias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthminb2 thmin_b2 pbias thmin_b1 vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthminb3 thmin_b3 pbias thmin_b2 vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthminb4 thmin_b4 pbias thmin_b3 vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthminb5 low pbias thmin_b4 vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbiasa bias_a pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xbiasac ibias pbias bias_a vdd sg13_lv_pmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xbiasb bias_b pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xbiasbc ibias pbias bias_b vdd sg13_lv_pmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xbiastrima ibias nbias trim_a vss sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbiastrimb trim_a nbias vss vss sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* takes about a 17th of a unit back from ibias, which lowers the zero-input duty by about 0.7 pp
* and centres it between ss_cold and ff_hot
xthmax hmain pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=4 as=2.72p ad=2.72p ps=19.36u pd=19.36u
xthmaxh hhalf pbias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthmaxhc hmain pbias hhalf vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4.5 units, half of ithmax, for a comparison at half scale. the dumps keep xthmax drawing its
* whole current, and at full scale it cost 2.1 uA more than the supply target allows
xthmaxs1 hs1 pbias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthmaxs2 hs2 pbias hs1 vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthmaxs3 hs3 pbias hs2 vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthmaxs4 hs4 pbias hs3 vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthmaxs5 hs5 pbias hs4 vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthmaxs6 hs6 pbias hs5 vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthmaxs7 hmain pbias hs6 vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* a seventh of a unit from seven units in series raises the half-scale ithmax to 4.64 units
* (ithmax 9.29), the top of the wider span

* high comparison, itri_high/2 against ithmax/2
* the cascode keeps the large ithmax drain off the comparison node, which cuts td_high from 160 to 40 ns
xhdiode itri_high itri_high vss vss sg13_lv_nmos w=16u l=8u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xhcopy high itri_high vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 8/8 units for matching, which slows td_high from about 65 to 100 ns. the copy is one unit of
* the two-unit diode and keeps its area at half the current
xhcas high vss hmain vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
* four fingers put hmain about 0.08 V lower at the trip, which keeps xhdump off there at ss_cold

* threshold dumps
* while itri is below a threshold, the dump takes the excess of xthmax (or xthmin) and holds its
* drain 0.2 to 0.25 V below vdd, so the source stays saturated and its gate charge no longer
* follows the ramp onto pbias. hclamp is a strong-inversion vsg below vdd, so the clamp level
* follows vdd over the corners. at 1.0 V there is only about 0.37 V between hmain at the trip and
* vdd, and a lower hclamp lets the dump take part of ithmax at the trip (9% at ss_cold with 0.4/10)
xclsink hclamp nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclref hclamp hclamp vdd vdd sg13_lv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhdump vss hclamp hmain vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xldump vss hclamp low vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* low comparison, itri_low against ithmin
xldiode itri_low itri_low vss vss sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcopy low itri_low vss vss sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* power-on hold
* pon is charged only by a unit copy, so it stays low and holds reset until pbias exists
xpcharge pon pbias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcap vss pon vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1n pon_b pon vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1p pon_b pon vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2n pon_ok pon_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2p pon_ok pon_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* high gain stage, half-unit pull-up
* short input so that high trips near the itri diode voltage, which keeps the copy ratio
xhin resetq high vss vss sg13_lv_nmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhstarve resetq pbias vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* low gain stage, unit pull-up, draws only while set is requested
xlin setq_b low vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlstarve setq_b pbias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset = nand(reset_q_b, pon_ok)
xr1n reset_q_b resetq vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1p reset_q_b resetq vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr2n1 reset reset_q_b rmid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr2n2 rmid pon_ok vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr2p1 reset reset_q_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr2p2 reset pon_ok vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr3n reset_b reset vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr3p reset_b reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* set
xs1n set setq_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1p set setq_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* slope = nor(reset, slope_b)
xqn1 slope reset vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqn2 slope slope_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqp1 qmid reset vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xqp2 slope slope_b qmid vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* slope_b = not(slope or (set and reset_b)), so reset wins
xbn1 slope_b slope vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbn2 slope_b set bmid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbn3 bmid reset_b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbp1 bpar slope vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xbp2 slope_b set bpar vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xbp3 slope_b reset_b bpar vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends pdm_window_comparator
