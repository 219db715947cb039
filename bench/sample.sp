tapir_sample bench
* ==============================================================================
* sample.sp : tapir_sample tracking, top-plate reset, vcm and power
* ==============================================================================

* ------------------------------------------------------------------------------
* CDAC and driver load of one side
* ------------------------------------------------------------------------------

.subckt sample_load x y b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 be vdd vss
* b9, 16 units
xcb9_0 x b9 cap_cmim w=5u l=5u
xcb9_1 x b9 cap_cmim w=5u l=5u
xcb9_2 x b9 cap_cmim w=5u l=5u
xcb9_3 x b9 cap_cmim w=5u l=5u
xcb9_4 x b9 cap_cmim w=5u l=5u
xcb9_5 x b9 cap_cmim w=5u l=5u
xcb9_6 x b9 cap_cmim w=5u l=5u
xcb9_7 x b9 cap_cmim w=5u l=5u
xcb9_8 x b9 cap_cmim w=5u l=5u
xcb9_9 x b9 cap_cmim w=5u l=5u
xcb9_10 x b9 cap_cmim w=5u l=5u
xcb9_11 x b9 cap_cmim w=5u l=5u
xcb9_12 x b9 cap_cmim w=5u l=5u
xcb9_13 x b9 cap_cmim w=5u l=5u
xcb9_14 x b9 cap_cmim w=5u l=5u
xcb9_15 x b9 cap_cmim w=5u l=5u
* b8, 8 units
xcb8_0 x b8 cap_cmim w=5u l=5u
xcb8_1 x b8 cap_cmim w=5u l=5u
xcb8_2 x b8 cap_cmim w=5u l=5u
xcb8_3 x b8 cap_cmim w=5u l=5u
xcb8_4 x b8 cap_cmim w=5u l=5u
xcb8_5 x b8 cap_cmim w=5u l=5u
xcb8_6 x b8 cap_cmim w=5u l=5u
xcb8_7 x b8 cap_cmim w=5u l=5u
* b7, 4 units
xcb7_0 x b7 cap_cmim w=5u l=5u
xcb7_1 x b7 cap_cmim w=5u l=5u
xcb7_2 x b7 cap_cmim w=5u l=5u
xcb7_3 x b7 cap_cmim w=5u l=5u
* b6, 2 units
xcb6_0 x b6 cap_cmim w=5u l=5u
xcb6_1 x b6 cap_cmim w=5u l=5u
* b5, 1 unit
xcb5_0 x b5 cap_cmim w=5u l=5u
* b4, 16 units
xcb4_0 y b4 cap_cmim w=5u l=5u
xcb4_1 y b4 cap_cmim w=5u l=5u
xcb4_2 y b4 cap_cmim w=5u l=5u
xcb4_3 y b4 cap_cmim w=5u l=5u
xcb4_4 y b4 cap_cmim w=5u l=5u
xcb4_5 y b4 cap_cmim w=5u l=5u
xcb4_6 y b4 cap_cmim w=5u l=5u
xcb4_7 y b4 cap_cmim w=5u l=5u
xcb4_8 y b4 cap_cmim w=5u l=5u
xcb4_9 y b4 cap_cmim w=5u l=5u
xcb4_10 y b4 cap_cmim w=5u l=5u
xcb4_11 y b4 cap_cmim w=5u l=5u
xcb4_12 y b4 cap_cmim w=5u l=5u
xcb4_13 y b4 cap_cmim w=5u l=5u
xcb4_14 y b4 cap_cmim w=5u l=5u
xcb4_15 y b4 cap_cmim w=5u l=5u
* b3, 8 units
xcb3_0 y b3 cap_cmim w=5u l=5u
xcb3_1 y b3 cap_cmim w=5u l=5u
xcb3_2 y b3 cap_cmim w=5u l=5u
xcb3_3 y b3 cap_cmim w=5u l=5u
xcb3_4 y b3 cap_cmim w=5u l=5u
xcb3_5 y b3 cap_cmim w=5u l=5u
xcb3_6 y b3 cap_cmim w=5u l=5u
xcb3_7 y b3 cap_cmim w=5u l=5u
* b2, 4 units
xcb2_0 y b2 cap_cmim w=5u l=5u
xcb2_1 y b2 cap_cmim w=5u l=5u
xcb2_2 y b2 cap_cmim w=5u l=5u
xcb2_3 y b2 cap_cmim w=5u l=5u
* b1, 2 units
xcb1_0 y b1 cap_cmim w=5u l=5u
xcb1_1 y b1 cap_cmim w=5u l=5u
* b0, 1 unit
xcb0_0 y b0 cap_cmim w=5u l=5u
* be, 1 unit
xcbe_0 y be cap_cmim w=5u l=5u

* bridge and top-plate parasitics
xbridge x y cap_cmim w=5.7u l=5.7u
xcy y vss cparasitic c=76.6f
xcx x vss cparasitic c=5f

* off tri-state drivers
xdn9 b9 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp9 b9 vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn8 b8 vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdp8 b8 vdd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdn7 b7 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp7 b7 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn6 b6 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp6 b6 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn5 b5 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp5 b5 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn4 b4 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp4 b4 vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn3 b3 vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdp3 b3 vdd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdn2 b2 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp2 b2 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn1 b1 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp1 b1 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn0 b0 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp0 b0 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdne be vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdpe be vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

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

vsup  sup   0 {vdd}
rsup  sup   vdd 1
vbuf  bsup  0 {vdd}
rbuf  bsup  vddb 1
vrp   rp    0 {vrefp}
rrp   rp    vrefp 10
vrn   rn    0 {vrefn}
rrn   rn    vrefn 10

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------

* track: one cycle, then three cycles after the input step
vtrk trk_src 0 pwl(0 0
+ {1*tclk} 0 {1*tclk+tedge} {vdd} {2*tclk} {vdd} {2*tclk+tedge} 0
+ {6*tclk} 0 {6*tclk+tedge} {vdd} {9*tclk} {vdd} {9*tclk+tedge} 0)

* top_rst: with track, plus a lone calibration pulse at 3 to 4
vrst rst_src 0 pwl(0 0
+ {1*tclk} 0 {1*tclk+tedge} {vdd} {2*tclk} {vdd} {2*tclk+tedge} 0
+ {3*tclk} 0 {3*tclk+tedge} {vdd} {4*tclk} {vdd} {4*tclk+tedge} 0
+ {6*tclk} 0 {6*tclk+tedge} {vdd} {9*tclk} {vdd} {9*tclk+tedge} 0)

rtrk trk_src trk_a 100
rrst rst_src rst_a 100
xbtrk track trk_a vddb 0 sg13g2_buf_2
xbrst top_rst rst_a vddb 0 sg13g2_buf_2
xctrk track 0 cparasitic c=10f
xcrst top_rst 0 cparasitic c=10f

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* full-scale step between the two tracking phases
vinp src_p 0 pwl(0 0.2 {5*tclk} 0.2 {5*tclk+1n} 1.0)
vinn src_n 0 pwl(0 1.0 {5*tclk} 1.0 {5*tclk+1n} 0.2)
rinp src_p vin_p 200
rinn src_n vin_n 200

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------

xdut vin_p vin_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne
+ x_p y_p x_n y_n vcm track top_rst vrefp vrefn vdd 0 tapir_sample

xload_p x_p y_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe vddb 0 sample_load
xload_n x_n y_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne vddb 0 sample_load

* comparator input and trim-plate wiring on vcm
xcvcm vcm 0 cparasitic c=30f

* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------

* top plates 0.3 V from vcm in opposite directions, bottom plates at the input
.ic v(x_p)=0.9 v(y_p)=0.9 v(x_n)=0.3 v(y_n)=0.3
.ic v(bp9)=0.2 v(bp8)=0.2 v(bp7)=0.2 v(bp6)=0.2 v(bp5)=0.2 v(bp4)=0.2
.ic v(bp3)=0.2 v(bp2)=0.2 v(bp1)=0.2 v(bp0)=0.2 v(bpe)=0.2
.ic v(bn9)=1.0 v(bn8)=1.0 v(bn7)=1.0 v(bn6)=1.0 v(bn5)=1.0 v(bn4)=1.0
.ic v(bn3)=1.0 v(bn2)=1.0 v(bn1)=1.0 v(bn0)=1.0 v(bne)=1.0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(sup) v(rp) v(rn) v(vcm) v(src_p) v(src_n) v(vin_p) v(vin_n) v(top_rst) v(track)
.save v(x_p) v(y_p) v(x_n) v(y_n)
.save v(bp9) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0) v(bpe)
.save v(bn9) v(bn8) v(bn7) v(bn6) v(bn5) v(bn4) v(bn3) v(bn2) v(bn1) v(bn0) v(bne)
.save v(xdut.gate_p) v(xdut.gate_n) v(xdut.gate_top) v(xdut.trk) v(xdut.rst_trk)
.save v(xdut.xboot_p.ct) v(xdut.xboot_p.cm) v(xdut.xboot_p.p)
.save v(xdut.xboot_n.ct) v(xdut.xboot_n.cm) v(xdut.xboot_n.p)
.save v(xdut.xboot_top.ct) v(xdut.xboot_top.cm) v(xdut.xboot_top.p)
.save i(vsup) i(vrp) i(vrn)

.tran 0.1n {19.5*tclk}

.control
run

* crossing times; -1 marks a measure that found no event
let fails = 0
let vh = v(sup)[0]/2
let t_open_a = -1
let t_open_b = -1
let t_main_pa = -1
let t_main_na = -1
let t_main_pb = -1
let t_main_nb = -1
let t_rst_f1 = -1
let t_rst_r2 = -1
let t_trk_r2 = -1
let vgs_top = v(xdut.gate_top) - v(vcm)
let vgs_p = v(xdut.gate_p) - v(vin_p)
let vgs_n = v(xdut.gate_n) - v(vin_n)
meas tran t_open_a when vgs_top=$&vh fall=1 > /dev/null
meas tran t_open_b when vgs_top=$&vh fall=3 > /dev/null
meas tran t_main_pa when vgs_p=$&vh fall=1 > /dev/null
meas tran t_main_na when vgs_n=$&vh fall=1 > /dev/null
meas tran t_main_pb when vgs_p=$&vh fall=2 > /dev/null
meas tran t_main_nb when vgs_n=$&vh fall=2 > /dev/null
meas tran t_rst_f1 when v(top_rst)=$&vh fall=1 > /dev/null
meas tran t_rst_r2 when v(top_rst)=$&vh rise=2 > /dev/null
meas tran t_trk_r2 when v(track)=$&vh rise=2 > /dev/null
foreach t t_open_a t_open_b t_main_pa t_main_na t_main_pb t_main_nb t_rst_f1 t_rst_r2 t_trk_r2
  if $t < 0
    let fails = fails + 1
    echo "no event for $t"
  end
end
let tclk = t_rst_r2 - t_rst_f1

* top-plate reset after one cycle, from 0.3 V away
let top_worst = 0
foreach node x_p y_p x_n y_n
  let diff = v($node) - v(vcm)
  meas tran top_at find diff at=$&t_open_a > /dev/null
  let top_worst = max(top_worst, abs(top_at))
end
let top_settle_mv = 1e3*top_worst

* bottom plates at the end of three cycles, after the full-scale step
let track_worst = 0
foreach node bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe
  let diff = v($node) - v(src_p)
  meas tran bottom_at find diff at=$&t_open_b > /dev/null
  let track_worst = max(track_worst, abs(bottom_at))
end
foreach node bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne
  let diff = v($node) - v(src_n)
  meas tran bottom_at find diff at=$&t_open_b > /dev/null
  let track_worst = max(track_worst, abs(bottom_at))
end
let track_error_mv = 1e3*track_worst

* top plates open before the main switches, at both tracking ends
let order_a = min(t_main_pa, t_main_na) - t_open_a
let order_b = min(t_main_pb, t_main_nb) - t_open_b
let order_ns = 1e9*min(order_a, order_b)

* boosted gate against the input and every bottom plate
let vgs_worst = max(vecmax(v(xdut.gate_p) - v(vin_p)), vecmax(v(xdut.gate_n) - v(vin_n)))
foreach node bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe
  let vgs_worst = max(vgs_worst, vecmax(v(xdut.gate_p) - v($node)))
end
foreach node bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne
  let vgs_worst = max(vgs_worst, vecmax(v(xdut.gate_n) - v($node)))
end
let vgs_max_v = vgs_worst

* boosted gate just before the sampling edge, high and low input
let t_late = t_open_b - 1n
meas tran vgs_hi find vgs_p at=$&t_late > /dev/null
meas tran vgs_lo find vgs_n at=$&t_late > /dev/null
let vgs_track_v = min(vgs_hi, vgs_lo)

* main gates during the lone calibration pulse
let t_cal_end = t_rst_r2 + 1.5*tclk
meas tran cal_p max v(xdut.gate_p) from=$&t_rst_r2 to=$&t_cal_end > /dev/null
meas tran cal_n max v(xdut.gate_n) from=$&t_rst_r2 to=$&t_cal_end > /dev/null
let cal_gate_max_v = max(cal_p, cal_n)

* device stress in the gate generators
let stress = 0
foreach side p n top
  let ct = v(xdut.xboot_{$side}.ct)
  let cm = v(xdut.xboot_{$side}.cm)
  let pg = v(xdut.xboot_{$side}.p)
  let g = v(xdut.gate_{$side})
  let stress = max(stress, vecmax(abs(ct - cm)))
  let stress = max(stress, vecmax(abs(ct - g)))
  let stress = max(stress, vecmax(abs(ct - pg)))
  let stress = max(stress, vecmax(abs(g - cm)))
  let stress = max(stress, vecmax(abs(g - pg)))
  let stress = max(stress, vecmax(abs(ct - v(sup))))
  let stress = max(stress, vecmax(abs(g - v(sup))))
  let stress = max(stress, vecmax(abs(pg - cm)))
  let stress = max(stress, vecmax(abs(v(sup) - pg)))
end
let stress = max(stress, vecmax(abs(v(xdut.gate_p) - v(xdut.trk))))
let stress = max(stress, vecmax(abs(v(xdut.gate_n) - v(xdut.trk))))
let stress = max(stress, vecmax(abs(v(xdut.gate_top) - v(xdut.rst_trk))))
foreach node x_p y_p x_n y_n vcm
  let stress = max(stress, vecmax(abs(v(xdut.gate_top) - v($node))))
end
let stress_max_v = stress

* one 1 us conversion period holding one tracking phase
let t_from = t_trk_r2 - 0.5*tclk
let t_to = t_from + 14*tclk
meas tran i_vdd avg i(vsup) from=$&t_from to=$&t_to > /dev/null
meas tran i_vrp avg i(vrp) from=$&t_from to=$&t_to > /dev/null
meas tran i_vrn avg i(vrn) from=$&t_from to=$&t_to > /dev/null
meas tran vcm_avg avg v(vcm) from=$&t_from to=$&t_to > /dev/null
meas tran vcm_hi max v(vcm) from=$&t_from to=$&t_to > /dev/null
meas tran vcm_lo min v(vcm) from=$&t_from to=$&t_to > /dev/null
let supply_uw = -1e6*(v(sup)[0]*i_vdd + v(rp)[0]*i_vrp + v(rn)[0]*i_vrn)
let vcm_gen_uw = -1e6*(v(rp)[0]*i_vrp + v(rn)[0]*i_vrn)
let vcm_v = vcm_avg
let vcm_swing_mv = 1e3*(vcm_hi - vcm_lo)

echo "track_error_mv = $&track_error_mv"
echo "vgs_max_v = $&vgs_max_v"
echo "vgs_track_v = $&vgs_track_v"
echo "top_settle_mv = $&top_settle_mv"
echo "vcm_v = $&vcm_v"
echo "vcm_swing_mv = $&vcm_swing_mv"
echo "order_ns = $&order_ns"
echo "cal_gate_max_v = $&cal_gate_max_v"
echo "stress_max_v = $&stress_max_v"
echo "supply_uw = $&supply_uw"
echo "vcm_gen_uw = $&vcm_gen_uw"
echo "measure_failures = $&fails"
.endc

.end
