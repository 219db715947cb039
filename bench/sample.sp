tapir_sample bench
* ==============================================================================
* sample.sp : tapir_sample tracking, top-plate reset, vcm and power
* ==============================================================================

* ------------------------------------------------------------------------------
* CDAC and driver load of one side
* ------------------------------------------------------------------------------

.subckt sample_load x y b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 be vdd vss
* MSB array
xu9_0  x b9 cap_cmim w=5u l=5u
xu9_1  x b9 cap_cmim w=5u l=5u
xu9_2  x b9 cap_cmim w=5u l=5u
xu9_3  x b9 cap_cmim w=5u l=5u
xu9_4  x b9 cap_cmim w=5u l=5u
xu9_5  x b9 cap_cmim w=5u l=5u
xu9_6  x b9 cap_cmim w=5u l=5u
xu9_7  x b9 cap_cmim w=5u l=5u
xu9_8  x b9 cap_cmim w=5u l=5u
xu9_9  x b9 cap_cmim w=5u l=5u
xu9_10 x b9 cap_cmim w=5u l=5u
xu9_11 x b9 cap_cmim w=5u l=5u
xu9_12 x b9 cap_cmim w=5u l=5u
xu9_13 x b9 cap_cmim w=5u l=5u
xu9_14 x b9 cap_cmim w=5u l=5u
xu9_15 x b9 cap_cmim w=5u l=5u
xu8_0  x b8 cap_cmim w=5u l=5u
xu8_1  x b8 cap_cmim w=5u l=5u
xu8_2  x b8 cap_cmim w=5u l=5u
xu8_3  x b8 cap_cmim w=5u l=5u
xu8_4  x b8 cap_cmim w=5u l=5u
xu8_5  x b8 cap_cmim w=5u l=5u
xu8_6  x b8 cap_cmim w=5u l=5u
xu8_7  x b8 cap_cmim w=5u l=5u
xu7_0  x b7 cap_cmim w=5u l=5u
xu7_1  x b7 cap_cmim w=5u l=5u
xu7_2  x b7 cap_cmim w=5u l=5u
xu7_3  x b7 cap_cmim w=5u l=5u
xu6_0  x b6 cap_cmim w=5u l=5u
xu6_1  x b6 cap_cmim w=5u l=5u
xu5_0  x b5 cap_cmim w=5u l=5u

* LSB array and extra unit
xu4_0  y b4 cap_cmim w=5u l=5u
xu4_1  y b4 cap_cmim w=5u l=5u
xu4_2  y b4 cap_cmim w=5u l=5u
xu4_3  y b4 cap_cmim w=5u l=5u
xu4_4  y b4 cap_cmim w=5u l=5u
xu4_5  y b4 cap_cmim w=5u l=5u
xu4_6  y b4 cap_cmim w=5u l=5u
xu4_7  y b4 cap_cmim w=5u l=5u
xu4_8  y b4 cap_cmim w=5u l=5u
xu4_9  y b4 cap_cmim w=5u l=5u
xu4_10 y b4 cap_cmim w=5u l=5u
xu4_11 y b4 cap_cmim w=5u l=5u
xu4_12 y b4 cap_cmim w=5u l=5u
xu4_13 y b4 cap_cmim w=5u l=5u
xu4_14 y b4 cap_cmim w=5u l=5u
xu4_15 y b4 cap_cmim w=5u l=5u
xu3_0  y b3 cap_cmim w=5u l=5u
xu3_1  y b3 cap_cmim w=5u l=5u
xu3_2  y b3 cap_cmim w=5u l=5u
xu3_3  y b3 cap_cmim w=5u l=5u
xu3_4  y b3 cap_cmim w=5u l=5u
xu3_5  y b3 cap_cmim w=5u l=5u
xu3_6  y b3 cap_cmim w=5u l=5u
xu3_7  y b3 cap_cmim w=5u l=5u
xu2_0  y b2 cap_cmim w=5u l=5u
xu2_1  y b2 cap_cmim w=5u l=5u
xu2_2  y b2 cap_cmim w=5u l=5u
xu2_3  y b2 cap_cmim w=5u l=5u
xu1_0  y b1 cap_cmim w=5u l=5u
xu1_1  y b1 cap_cmim w=5u l=5u
xu0_0  y b0 cap_cmim w=5u l=5u
xue_0  y be cap_cmim w=5u l=5u

* bridge and top-plate parasitics
xbridge x y   cap_cmim   w=5.7u l=5.7u ; 1.3 units
xcy     y vss cparasitic c=76.6f       ; 2 units
xcx     x vss cparasitic c=5f          ; top-plate wiring

* tri-state drivers, off
xdn9 b9 vss vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; 16-unit driver
xdp9 b9 vdd vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u ; 16-unit driver
xdn4 b4 vss vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; 16-unit driver
xdp4 b4 vdd vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u ; 16-unit driver
xdn8 b8 vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 8-unit driver
xdp8 b8 vdd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 8-unit driver
xdn3 b3 vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 8-unit driver
xdp3 b3 vdd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 8-unit driver
xdn7 b7 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small driver
xdp7 b7 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small driver
xdn6 b6 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small driver
xdp6 b6 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small driver
xdn5 b5 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small driver
xdp5 b5 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small driver
xdn2 b2 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small driver
xdp2 b2 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small driver
xdn1 b1 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small driver
xdp1 b1 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small driver
xdn0 b0 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small driver
xdp0 b0 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small driver
xdne be vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small driver
xdpe be vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small driver

* bottom-plate wiring
xcw9 b9 vss cparasitic c=3f
xcw8 b8 vss cparasitic c=3f
xcw7 b7 vss cparasitic c=3f
xcw6 b6 vss cparasitic c=3f
xcw5 b5 vss cparasitic c=3f
xcw4 b4 vss cparasitic c=3f
xcw3 b3 vss cparasitic c=3f
xcw2 b2 vss cparasitic c=3f
xcw1 b1 vss cparasitic c=3f
xcw0 b0 vss cparasitic c=3f
xcwe be vss cparasitic c=3f
.ends sample_load

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

.param tclk  = {1/fclk}
.param tedge = 0.2n

vsupply supply        0          {vdd}
rsupply supply        vdd        1
vbuffer buffer_supply 0          {vdd}
rbuffer buffer_supply vdd_buffer 1
vdriver driver_supply 0          {vdd}
rdriver driver_supply vdd_driver 1
vrefp   refp_source   0          {vrefp}
rrefp   refp_source   vrefp      10
vrefn   refn_source   0          {vrefn}
rrefn   refn_source   vrefn      10

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------

* track: one cycle, then three cycles after the input step
vtrack track_source 0 pwl(0 0
+ {1*tclk} 0 {1*tclk+tedge} {vdd} {2*tclk} {vdd} {2*tclk+tedge} 0
+ {6*tclk} 0 {6*tclk+tedge} {vdd} {9*tclk} {vdd} {9*tclk+tedge} 0)

* top_rst: with track, and alone for one calibration cycle
vreset reset_source 0 pwl(0 0
+ {1*tclk} 0 {1*tclk+tedge} {vdd} {2*tclk} {vdd} {2*tclk+tedge} 0
+ {3*tclk} 0 {3*tclk+tedge} {vdd} {4*tclk} {vdd} {4*tclk+tedge} 0
+ {6*tclk} 0 {6*tclk+tedge} {vdd} {9*tclk} {vdd} {9*tclk+tedge} 0)

rtrack  track_source track_in 100
rreset  reset_source reset_in 100
xbtrack track        track_in vdd_buffer 0 sg13g2_buf_2
xbreset top_rst      reset_in vdd_buffer 0 sg13g2_buf_2
xctrack track        0        cparasitic c=10f
xcreset top_rst      0        cparasitic c=10f

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* full-scale step between the two tracking phases
vinput_p source_p 0     pwl(0 0.2 {5*tclk} 0.2 {5*tclk+1n} 1.0)
vinput_n source_n 0     pwl(0 1.0 {5*tclk} 1.0 {5*tclk+1n} 0.2)
rinput_p source_p vin_p 200
rinput_n source_n vin_n 200

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------

xdut vin_p vin_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne
+ x_p y_p x_n y_n vcm track top_rst vrefp vrefn vdd 0 tapir_sample

xload_p x_p y_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe vdd_driver 0 sample_load
xload_n x_n y_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne vdd_driver 0 sample_load

* comparator input and trim-plate wiring
xcvcm vcm 0 cparasitic c=30f

* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------

* top plates 0.3 V from vcm, bottom plates at the first input
.ic v(x_p)=0.9 v(y_p)=0.9 v(x_n)=0.3 v(y_n)=0.3
.ic v(bp9)=0.2 v(bp8)=0.2 v(bp7)=0.2 v(bp6)=0.2 v(bp5)=0.2 v(bp4)=0.2
.ic v(bp3)=0.2 v(bp2)=0.2 v(bp1)=0.2 v(bp0)=0.2 v(bpe)=0.2
.ic v(bn9)=1.0 v(bn8)=1.0 v(bn7)=1.0 v(bn6)=1.0 v(bn5)=1.0 v(bn4)=1.0
.ic v(bn3)=1.0 v(bn2)=1.0 v(bn1)=1.0 v(bn0)=1.0 v(bne)=1.0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(supply) v(refp_source) v(refn_source) i(vsupply) i(vrefp) i(vrefn)
.save v(vcm) v(source_p) v(source_n) v(vin_p) v(vin_n) v(top_rst) v(track)
.save v(x_p) v(y_p) v(x_n) v(y_n)
.save v(bp9) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0) v(bpe)
.save v(bn9) v(bn8) v(bn7) v(bn6) v(bn5) v(bn4) v(bn3) v(bn2) v(bn1) v(bn0) v(bne)
.save v(xdut.gate_p) v(xdut.gate_n) v(xdut.gate_top) v(xdut.boost_on) v(xdut.reset_on) v(xdut.boost_rail)
.save v(xdut.xbootstrap_p.boost_top) v(xdut.xbootstrap_p.boost_bottom) v(xdut.xbootstrap_p.pass_gate)
.save v(xdut.xbootstrap_n.boost_top) v(xdut.xbootstrap_n.boost_bottom) v(xdut.xbootstrap_n.pass_gate)
.save v(xdut.xbootstrap_top.boost_top) v(xdut.xbootstrap_top.boost_bottom) v(xdut.xbootstrap_top.pass_gate)

.tran 0.1n {20*tclk}

.control
run

* edge times, -1 until found
let half = v(supply)[0]/2
let failures = 0
let vgs_top = v(xdut.gate_top) - v(vcm)
let vgs_p = v(xdut.gate_p) - v(vin_p)
let vgs_n = v(xdut.gate_n) - v(vin_n)
let reset_fall_a = -1
let reset_rise_cal = -1
let reset_fall_b = -1
let track_rise_b = -1
let top_open_a = -1
let top_open_b = -1
let main_off_pa = -1
let main_off_na = -1
let main_off_pb = -1
let main_off_nb = -1
let gate_low_p = -1
let gate_low_n = -1
meas tran reset_fall_a when v(top_rst)=$&half fall=1 > /dev/null
meas tran reset_rise_cal when v(top_rst)=$&half rise=2 > /dev/null
meas tran reset_fall_b when v(top_rst)=$&half fall=3 > /dev/null
meas tran track_rise_b when v(track)=$&half rise=2 > /dev/null
meas tran top_open_a when vgs_top=$&half fall=1 > /dev/null
meas tran top_open_b when vgs_top=$&half fall=3 > /dev/null
meas tran main_off_pa when vgs_p=$&half fall=1 > /dev/null
meas tran main_off_na when vgs_n=$&half fall=1 > /dev/null
meas tran main_off_pb when vgs_p=$&half fall=2 > /dev/null
meas tran main_off_nb when vgs_n=$&half fall=2 > /dev/null
meas tran gate_low_p when v(xdut.gate_p)=0.3 fall=2 > /dev/null
meas tran gate_low_n when v(xdut.gate_n)=0.3 fall=2 > /dev/null
foreach edge reset_fall_a reset_rise_cal reset_fall_b track_rise_b top_open_a top_open_b main_off_pa main_off_na main_off_pb main_off_nb gate_low_p gate_low_n
  if $edge < 0
    let failures = failures + 1
    echo "no event for $edge"
  end
end
let tclk = reset_rise_cal - reset_fall_a

* top plates after one reset cycle from 0.3 V away
let worst = 0
foreach node x_p y_p x_n y_n
  let diff = v($node) - v(vcm)
  meas tran at_edge find diff at=$&reset_fall_a > /dev/null
  let worst = max(worst, abs(at_edge))
end
let top_settle_mv = 1e3*worst

* bottom plates after three cycles from the opposite end
let worst = 0
foreach node bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe
  let diff = v($node) - v(source_p)
  meas tran at_edge find diff at=$&reset_fall_b > /dev/null
  let worst = max(worst, abs(at_edge))
end
foreach node bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne
  let diff = v($node) - v(source_n)
  meas tran at_edge find diff at=$&reset_fall_b > /dev/null
  let worst = max(worst, abs(at_edge))
end
let track_error_mv = 1e3*worst

* top plates open first at both edges
let order_a = min(main_off_pa, main_off_na) - top_open_a
let order_b = min(main_off_pb, main_off_nb) - top_open_b
let order_ns = 1e9*min(order_a, order_b)
let main_off_ns = 1e9*(max(gate_low_p, gate_low_n) - reset_fall_b)

* boosted gate against the input and every bottom plate
let worst = max(vecmax(vgs_p), vecmax(vgs_n))
foreach node bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe
  let worst = max(worst, vecmax(v(xdut.gate_p) - v($node)))
end
foreach node bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne
  let worst = max(worst, vecmax(v(xdut.gate_n) - v($node)))
end
let vgs_max_v = worst
meas tran vgs_high find vgs_p at=$&reset_fall_b > /dev/null
meas tran vgs_low find vgs_n at=$&reset_fall_b > /dev/null
let vgs_track_v = min(vgs_high, vgs_low)

* main gates during the calibration pulse
let cal_end = reset_rise_cal + 1.5*tclk
meas tran cal_p max v(xdut.gate_p) from=$&reset_rise_cal to=$&cal_end > /dev/null
meas tran cal_n max v(xdut.gate_n) from=$&reset_rise_cal to=$&cal_end > /dev/null
let cal_gate_max_v = max(cal_p, cal_n)

* largest voltage across a device of the gate generators
* The charging, pull-up and cascode devices sit on boost_rail, so the boosted
* nodes are measured against it rather than against the supply.
let rail = v(xdut.boost_rail)
let worst = max(vecmax(abs(v(supply) - rail)), vecmax(abs(rail)))
foreach side p n top
  let node_top = v(xdut.xbootstrap_{$side}.boost_top)
  let node_bottom = v(xdut.xbootstrap_{$side}.boost_bottom)
  let node_pass = v(xdut.xbootstrap_{$side}.pass_gate)
  let node_gate = v(xdut.gate_{$side})
  let worst = max(worst, vecmax(abs(node_top - node_bottom)))
  let worst = max(worst, vecmax(abs(node_top - node_gate)))
  let worst = max(worst, vecmax(abs(node_top - node_pass)))
  let worst = max(worst, vecmax(abs(node_top - rail)))
  let worst = max(worst, vecmax(abs(node_gate - node_bottom)))
  let worst = max(worst, vecmax(abs(node_gate - node_pass)))
  let worst = max(worst, vecmax(abs(node_gate - rail)))
  let worst = max(worst, vecmax(abs(node_pass - node_bottom)))
  let worst = max(worst, vecmax(abs(node_pass - rail)))
  let worst = max(worst, vecmax(abs(node_pass)))
end
let worst = max(worst, vecmax(abs(v(xdut.gate_p) - v(xdut.boost_on))))
let worst = max(worst, vecmax(abs(v(xdut.gate_n) - v(xdut.boost_on))))
let worst = max(worst, vecmax(abs(v(xdut.gate_top) - v(xdut.reset_on))))
foreach node x_p y_p x_n y_n vcm
  let worst = max(worst, vecmax(abs(v(xdut.gate_top) - v($node))))
end
let stress_max_v = worst

* one 1 us conversion period around the three-cycle phase
let window_from = track_rise_b - 0.5*tclk
let window_to = window_from + 14*tclk
let before_track = track_rise_b - 1n
meas tran supply_avg avg i(vsupply) from=$&window_from to=$&window_to > /dev/null
meas tran refp_avg avg i(vrefp) from=$&window_from to=$&window_to > /dev/null
meas tran refn_avg avg i(vrefn) from=$&window_from to=$&window_to > /dev/null
meas tran vcm_avg avg v(vcm) from=$&window_from to=$&window_to > /dev/null
meas tran rail_avg avg v(xdut.boost_rail) from=$&window_from to=$&window_to > /dev/null
meas tran rail_low min v(xdut.boost_rail) from=$&window_from to=$&window_to > /dev/null
meas tran vcm_high max v(vcm) from=$&window_from to=$&window_to > /dev/null
meas tran vcm_low min v(vcm) from=$&window_from to=$&window_to > /dev/null
meas tran vcm_before find v(vcm) at=$&before_track > /dev/null
meas tran vcm_sampled find v(vcm) at=$&reset_fall_b > /dev/null
let vcm_gen_uw = -1e6*(v(refp_source)[0]*refp_avg + v(refn_source)[0]*refn_avg)
let supply_uw = vcm_gen_uw - 1e6*v(supply)[0]*supply_avg
let vcm_v = vcm_avg
let vcm_swing_mv = 1e3*(vcm_high - vcm_low)
let vcm_shift_mv = 1e3*(vcm_sampled - vcm_before)

echo "track_error_mv = $&track_error_mv"
echo "vgs_max_v = $&vgs_max_v"
echo "vgs_track_v = $&vgs_track_v"
echo "top_settle_mv = $&top_settle_mv"
echo "order_ns = $&order_ns"
echo "main_off_ns = $&main_off_ns"
echo "cal_gate_max_v = $&cal_gate_max_v"
echo "stress_max_v = $&stress_max_v"
echo "boost_rail_v = $&rail_avg"
echo "boost_rail_low_v = $&rail_low"
echo "vcm_v = $&vcm_v"
echo "vcm_swing_mv = $&vcm_swing_mv"
echo "vcm_shift_mv = $&vcm_shift_mv"
echo "supply_uw = $&supply_uw"
echo "vcm_gen_uw = $&vcm_gen_uw"
echo "measure_failures = $&failures"
.endc

.end
