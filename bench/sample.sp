tapir-column sample: sampling and driver halves with the standby park
* ==============================================================================
* sample.sp : sampling and driver halves, full mode and standby park
* ==============================================================================

* ------------------------------------------------------------------------------
* CDAC of one side
* ------------------------------------------------------------------------------

.subckt cdac_load x y b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 be vss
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
.ends cdac_load

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsupply supply        0          {vdd}
rsupply supply        vdd        1
vbuffer buffer_supply 0          {vdd}
rbuffer buffer_supply vdd_buffer 1
vrefp   refp_source   0          {vrefp}
rrefp   refp_source   vrefp      10
vrefn   refn_source   0          {vrefn}
rrefn   refn_source   vrefn      10

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------

.param tclk  = {1/fclk}
.param tedge = 0.2n

* Cycles of the run, each one clock period:
*   1        track, top plates reset from 0.3 V away
*   3        top_rst alone, as in a calibration trial
*   5        full-scale input step
*   6 to 8   track, the input settles on every plate
*   11 to 13 track with park, standby conversion released at 14
*   16 to 18 track with park low, the first full conversion after standby
vtrack track_source 0 pwl(0 0
+ {1*tclk}  0 {1*tclk+tedge}  {vdd} {2*tclk}  {vdd} {2*tclk+tedge}  0
+ {6*tclk}  0 {6*tclk+tedge}  {vdd} {9*tclk}  {vdd} {9*tclk+tedge}  0
+ {11*tclk} 0 {11*tclk+tedge} {vdd} {14*tclk} {vdd} {14*tclk+tedge} 0
+ {16*tclk} 0 {16*tclk+tedge} {vdd} {19*tclk} {vdd} {19*tclk+tedge} 0)

vreset reset_source 0 pwl(0 0
+ {1*tclk}  0 {1*tclk+tedge}  {vdd} {2*tclk}  {vdd} {2*tclk+tedge}  0
+ {3*tclk}  0 {3*tclk+tedge}  {vdd} {4*tclk}  {vdd} {4*tclk+tedge}  0
+ {6*tclk}  0 {6*tclk+tedge}  {vdd} {9*tclk}  {vdd} {9*tclk+tedge}  0
+ {11*tclk} 0 {11*tclk+tedge} {vdd} {14*tclk} {vdd} {14*tclk+tedge} 0
+ {16*tclk} 0 {16*tclk+tedge} {vdd} {19*tclk} {vdd} {19*tclk+tedge} 0)

* park rises and falls with track, as the controller drives it
vpark park_source 0 pwl(0 0
+ {11*tclk} 0 {11*tclk+tedge} {vdd} {16*tclk} {vdd} {16*tclk+tedge} 0)

rtrack  track_source track_in 100
rreset  reset_source reset_in 100
rpark   park_source  park_in  100
xbtrack track        track_in vdd_buffer 0 sg13g2_buf_2
xbreset top_rst      reset_in vdd_buffer 0 sg13g2_buf_2
xbpark  park         park_in  vdd_buffer 0 sg13g2_buf_2
xctrack track        0        cparasitic c=25f
xcreset top_rst      0        cparasitic c=25f
xcpark  park         0        cparasitic c=30f

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------

* Each driver takes the complement code of its side, so a 1 on a P-side
* input puts vrefn on its plate, and the N side mirrors the P side. The full
* conversion released in cycle 9 tries bit 9 and then ends on code 767, bits
* 9 and 7 to 0 set, so that at the standby entry in cycle 11 bit 9 falls to
* its reference beside a held bit 8, the hardest step for a parked plate.
* The standby conversion tries bit 7 at its release in cycle 14, and the
* full conversion released in cycle 19 tries bit 9.
vcode9_p  code9_p_source  0 pwl(0 {vdd}
+ {9*tclk}  {vdd} {9*tclk+tedge}  0     {11*tclk} 0     {11*tclk+tedge} {vdd}
+ {19*tclk} {vdd} {19*tclk+tedge} 0)
vcode8_p  code8_p_source  0 {vdd}
vcode7_p  code7_p_source  0 pwl(0 {vdd}
+ {10*tclk} {vdd} {10*tclk+tedge} 0     {16*tclk} 0     {16*tclk+tedge} {vdd})
vcode6_p  code6_p_source  0 pwl(0 {vdd}
+ {10*tclk} {vdd} {10*tclk+tedge} 0     {14*tclk} 0     {14*tclk+tedge} {vdd})
vcode9_n  code9_n_source  0 pwl(0 0
+ {9*tclk}  0     {9*tclk+tedge}  {vdd} {11*tclk} {vdd} {11*tclk+tedge} 0
+ {19*tclk} 0     {19*tclk+tedge} {vdd})
vcode8_n  code8_n_source  0 0
vcode7_n  code7_n_source  0 pwl(0 0
+ {10*tclk} 0     {10*tclk+tedge} {vdd} {16*tclk} {vdd} {16*tclk+tedge} 0)
vcode6_n  code6_n_source  0 pwl(0 0
+ {10*tclk} 0     {10*tclk+tedge} {vdd} {14*tclk} {vdd} {14*tclk+tedge} 0)
rcode9_p  code9_p_source  code9_p 200
rcode8_p  code8_p_source  code8_p 200
rcode7_p  code7_p_source  code7_p 200
rcode6_p  code6_p_source  code6_p 200
rcode9_n  code9_n_source  code9_n 200
rcode8_n  code8_n_source  code8_n 200
rcode7_n  code7_n_source  code7_n 200
rcode6_n  code6_n_source  code6_n 200

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* full-scale step between the first two tracking phases
vinput_p source_p 0     pwl(0 0.2 {5*tclk} 0.2 {5*tclk+1n} 1.0)
vinput_n source_n 0     pwl(0 1.0 {5*tclk} 1.0 {5*tclk+1n} 0.2)
rinput_p source_p vin_p 200
rinput_n source_n vin_n 200

* ------------------------------------------------------------------------------
* Devices under test and load
* ------------------------------------------------------------------------------

xsmp vin_p bp9 bp8 bp7 bp6 bp5 x_p vcm track top_rst park vrefp vrefn vdd 0 tapir_sample_msb
xsmn vin_n bn9 bn8 bn7 bn6 bn5 x_n vcm track top_rst park vrefp vrefn vdd 0 tapir_sample_msb
xslp vin_p bp4 bp3 bp2 bp1 bp0 bpe y_p vcm track top_rst vrefp vrefn vdd 0 tapir_sample_lsb
xsln vin_n bn4 bn3 bn2 bn1 bn0 bne y_n vcm track top_rst vrefp vrefn vdd 0 tapir_sample_lsb

xdmp code9_p code8_p code7_p code6_p code6_p track park
+ bp9 bp8 bp7 bp6 bp5 vrefp vrefn vdd 0 tapir_driver_msb
xdmn code9_n code8_n code7_n code6_n code6_n track park
+ bn9 bn8 bn7 bn6 bn5 vrefp vrefn vdd 0 tapir_driver_msb
xdlp code6_p code6_p code6_p code6_p code6_p code6_p track
+ bp4 bp3 bp2 bp1 bp0 bpe vrefp vrefn vdd 0 tapir_driver_lsb
xdln code6_n code6_n code6_n code6_n code6_n code6_n track
+ bn4 bn3 bn2 bn1 bn0 bne vrefp vrefn vdd 0 tapir_driver_lsb

xload_p x_p y_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe 0 cdac_load
xload_n x_n y_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne 0 cdac_load

* comparator input and trim-plate wiring
xcvcm vcm 0 cparasitic c=30f

* ------------------------------------------------------------------------------
* Parked switch probes
* ------------------------------------------------------------------------------

* Extraction renumbers the kit's transistors, so the parked switches cannot be
* probed by name once the halves are drawn. Each one is copied here with its
* size, and the copy's terminals follow the switch's own nets (input, gate
* line, plate) through unity buffers that draw no current from them. The
* copies come after every device of the circuit so that the circuit keeps
* its own mismatch draws.
ecopy_gp9 copy_gp9 0 xsmp.gate98 0 1
ecopy_gn9 copy_gn9 0 xsmn.gate98 0 1
ecopy_dp  copy_dp  0 vin_p       0 1
ecopy_dn  copy_dn  0 vin_n       0 1
ecopy_p9  copy_p9  0 bp9         0 1
ecopy_p8  copy_p8  0 bp8         0 1
ecopy_n9  copy_n9  0 bn9         0 1
ecopy_n8  copy_n8  0 bn8         0 1
xcopy_p9 copy_dp copy_gp9 copy_p9 0 sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; as bit 9 of the half
xcopy_p8 copy_dp copy_gp9 copy_p8 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u  pd=5.48u  ; as bit 8 of the half
xcopy_n9 copy_dn copy_gn9 copy_n9 0 sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; as bit 9 of the half
xcopy_n8 copy_dn copy_gn9 copy_n8 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u  pd=5.48u  ; as bit 8 of the half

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

.save v(supply) v(vcm) v(source_p) v(source_n) v(vin_p) v(vin_n) v(top_rst) v(track) v(park)
.save v(x_p) v(y_p) v(x_n) v(y_n)
.save v(bp9) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0) v(bpe)
.save v(bn9) v(bn8) v(bn7) v(bn6) v(bn5) v(bn4) v(bn3) v(bn2) v(bn1) v(bn0) v(bne)
.save @n.xcopy_p9.nsg13_lv_nmos[ids] @n.xcopy_p8.nsg13_lv_nmos[ids]
.save @n.xcopy_n9.nsg13_lv_nmos[ids] @n.xcopy_n8.nsg13_lv_nmos[ids]
.save v(xdmp.en) v(xdmn.en) v(xdlp.en) v(xdln.en)
.save v(xdmp.en_park) v(xdmn.en_park) v(xdmp.enb_park) v(xdmn.enb_park)
.save v(xsmp.gate98) v(xsmp.gate765) v(xsmp.gate_top) v(xsmp.boost_on) v(xsmp.boost_park) v(xsmp.reset_on)
.save v(xsmn.gate98) v(xsmn.gate765) v(xsmn.gate_top) v(xsmn.boost_on) v(xsmn.boost_park) v(xsmn.reset_on)
.save v(xslp.gate) v(xslp.gate_top) v(xslp.boost_on) v(xslp.reset_on)
.save v(xsln.gate) v(xsln.gate_top) v(xsln.boost_on) v(xsln.reset_on)
.save v(xsmp.boost_rail) v(xsmn.boost_rail) v(xslp.boost_rail) v(xsln.boost_rail)
.save v(xsmp.lift_b) v(xsmn.lift_b) v(xslp.lift_b) v(xsln.lift_b)
.save v(xsmp.rp_gate) v(xsmn.rp_gate) v(xslp.rp_gate) v(xsln.rp_gate)
.save v(xsmp.rp_mid) v(xsmn.rp_mid) v(xslp.rp_mid) v(xsln.rp_mid)
.save v(xsmp.up_b) v(xsmn.up_b) v(xslp.up_b) v(xsln.up_b)
.save v(xsmp.hold) v(xsmn.hold) v(xslp.hold) v(xsln.hold)
.save v(xsmp.bottom98) v(xsmp.xboost98.boost_top) v(xsmp.xboost98.pass_gate)
.save v(xsmn.bottom98) v(xsmn.xboost98.boost_top) v(xsmn.xboost98.pass_gate)
.save v(xsmp.bottom765) v(xsmp.xboost765.boost_top) v(xsmp.xboost765.pass_gate)
.save v(xsmn.bottom765) v(xsmn.xboost765.boost_top) v(xsmn.xboost765.pass_gate)
.save v(xslp.bottom) v(xslp.xboost.boost_top) v(xslp.xboost.pass_gate)
.save v(xsln.bottom) v(xsln.xboost.boost_top) v(xsln.xboost.pass_gate)
.save v(xsmp.xboost_top.boost_top) v(xsmp.xboost_top.boost_bottom) v(xsmp.xboost_top.pass_gate)
.save v(xsmn.xboost_top.boost_top) v(xsmn.xboost_top.boost_bottom) v(xsmn.xboost_top.pass_gate)
.save v(xslp.xboost_top.boost_top) v(xslp.xboost_top.boost_bottom) v(xslp.xboost_top.pass_gate)
.save v(xsln.xboost_top.boost_top) v(xsln.xboost_top.boost_bottom) v(xsln.xboost_top.pass_gate)

* A 0.5 ns step leaves the edges to the integrator and gives every figure
* within 1 % of a 0.1 ns step in a third of the time (sample, tt).
* At reltol=1e-3 the schematic halves stopped on 'timestep too small' at
* ff_hot when the drivers turn on after the last release, so this deck
* tightens it.
.option reltol=1e-4
.tran 0.5n {20*tclk}

.control
run

* ------------------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------------------

* -1 until found
let half = v(supply)[0]/2
let failures = 0
let reset_fall_a = -1
let reset_rise_cal = -1
let reset_fall_b = -1
let reset_fall_park = -1
let reset_fall_c = -1
let park_rise = -1
let park_fall = -1
meas tran reset_fall_a when v(top_rst)=$&half fall=1 > /dev/null
meas tran reset_rise_cal when v(top_rst)=$&half rise=2 > /dev/null
meas tran reset_fall_b when v(top_rst)=$&half fall=3 > /dev/null
meas tran reset_fall_park when v(top_rst)=$&half fall=4 > /dev/null
meas tran reset_fall_c when v(top_rst)=$&half fall=5 > /dev/null
meas tran park_rise when v(park)=$&half rise=1 > /dev/null
meas tran park_fall when v(park)=$&half fall=1 > /dev/null
foreach edge reset_fall_a reset_rise_cal reset_fall_b reset_fall_park reset_fall_c park_rise park_fall
  if $edge < 0
    let failures = failures + 1
    echo "no event for $edge"
  end
end
let tclk = reset_rise_cal - reset_fall_a

* boosted gates against their inputs, top-plate gates against vcm
let vgs_highp = v(xsmp.gate98) - v(vin_p)
let vgs_highn = v(xsmn.gate98) - v(vin_n)
let vgs_midp = v(xsmp.gate765) - v(vin_p)
let vgs_midn = v(xsmn.gate765) - v(vin_n)
let vgs_lowp = v(xslp.gate) - v(vin_p)
let vgs_lown = v(xsln.gate) - v(vin_n)
let vgs_topxp = v(xsmp.gate_top) - v(vcm)
let vgs_topxn = v(xsmn.gate_top) - v(vcm)
let vgs_topyp = v(xslp.gate_top) - v(vcm)
let vgs_topyn = v(xsln.gate_top) - v(vcm)

* ------------------------------------------------------------------------------
* Top plates open first
* ------------------------------------------------------------------------------

* Each release is read from 1 ns before top_rst falls: every top gate must
* cross half the supply before the first main gate does. Bits 9 and 8 are
* parked at the standby release and take no part in it. The search ends
* 20 ns after the edge, so that a gate boosted less than half the supply
* counts as a failed measure instead of reading a crossing of a later release.
let order_ns = 1e9
foreach edge reset_fall_a reset_fall_b reset_fall_park reset_fall_c
  set mains = ( highp highn midp midn lowp lown )
  if $edge = reset_fall_park
    set mains = ( midp midn lowp lown )
  end
  let edge_from = $edge - 1n
  let edge_to = $edge + 20n
  let top_last = -1
  foreach gen topxp topxn topyp topyn
    let crossing = -1
    meas tran crossing when vgs_{$gen}=$&half fall=1 from=$&edge_from to=$&edge_to > /dev/null
    if crossing < 0
      let failures = failures + 1
      echo "no top-plate release of $gen at $edge"
    end
    let top_last = max(top_last, crossing)
  end
  let main_first = 1
  foreach gen $mains
    let crossing = -1
    meas tran crossing when vgs_{$gen}=$&half fall=1 from=$&edge_from to=$&edge_to > /dev/null
    if crossing < 0
      let failures = failures + 1
      echo "no main switch release of $gen at $edge"
    end
    let main_first = min(main_first, crossing)
  end
  let order_ns = min(order_ns, 1e9*(main_first - top_last))
end

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------

* Top plates after one reset cycle from 0.3 V away. Settled values are read
* 1 ns before top_rst falls, ahead of the release and its kick.
let settle_at = reset_fall_a - 1n
let worst = 0
foreach node x_p y_p x_n y_n
  let diff = v($node) - v(vcm)
  let value = 1e30
  meas tran value find diff at=$&settle_at > /dev/null
  if value > 1e29
    let failures = failures + 1
    echo "a measure found no value"
  end
  let worst = max(worst, abs(value))
end
let top_settle_mv = 1e3*worst

* Bottom plates after three cycles from the opposite end: after the input
* step, and after the standby conversion, where bits 9 and 8 start from
* their reference.
let worst = 0
foreach edge reset_fall_b reset_fall_c
  let edge_at = $edge - 1n
  foreach node bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe
    let diff = v($node) - v(source_p)
    let value = 1e30
    meas tran value find diff at=$&edge_at > /dev/null
    if value > 1e29
      let failures = failures + 1
      echo "a measure found no value"
    end
    let worst = max(worst, abs(value))
  end
  foreach node bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne
    let diff = v($node) - v(source_n)
    let value = 1e30
    meas tran value find diff at=$&edge_at > /dev/null
    if value > 1e29
      let failures = failures + 1
      echo "a measure found no value"
    end
    let worst = max(worst, abs(value))
  end
end
let track_error_mv = 1e3*worst

* ------------------------------------------------------------------------------
* Gate drive
* ------------------------------------------------------------------------------

* boosted gate against the input and every plate of its switches
let worst = 0
foreach gen highp highn midp midn lowp lown
  let worst = max(worst, vecmax(vgs_{$gen}))
end
foreach side p n
  let gate = v(xsm{$side}.gate98)
  foreach bit 9 8
    let worst = max(worst, vecmax(gate - v(b{$side}{$bit})))
  end
  let gate = v(xsm{$side}.gate765)
  foreach bit 7 6 5
    let worst = max(worst, vecmax(gate - v(b{$side}{$bit})))
  end
  let gate = v(xsl{$side}.gate)
  foreach bit 4 3 2 1 0 e
    let worst = max(worst, vecmax(gate - v(b{$side}{$bit})))
  end
end
let vgs_max_v = worst

* gate drive at the end of the full-scale track
let worst = 10
foreach gen highp highn midp midn lowp lown
  let value = 1e30
  meas tran value find vgs_{$gen} at=$&reset_fall_b > /dev/null
  if value > 1e29
    let failures = failures + 1
    echo "a measure found no value"
  end
  let worst = min(worst, value)
end
let vgs_track_v = worst

* main gates during the calibration pulse
let cal_end = reset_rise_cal + 1.5*tclk
let worst = 0
foreach gate xsmp.gate98 xsmn.gate98 xsmp.gate765 xsmn.gate765 xslp.gate xsln.gate
  let value = 1e30
  meas tran value max v($gate) from=$&reset_rise_cal to=$&cal_end > /dev/null
  if value > 1e29
    let failures = failures + 1
    echo "a measure found no value"
  end
  let worst = max(worst, value)
end
let cal_gate_max_v = worst

* ------------------------------------------------------------------------------
* Device stress
* ------------------------------------------------------------------------------

* Largest voltage between the boosted nodes of the gate generators and the
* nodes that the pairs below name, and only those pairs. An edge can kick a
* terminal of a logic-driven device past a rail (boost_bottom, pass_gate and
* hold below ground, c4 above the supply), so the top-plate generators' kick
* and pull-up devices, the hold inverters and the gates around c4 lie outside
* this figure (datasheet, section 10). The charging, pull-up and cascode
* devices sit on the half's boost_rail, so the boosted nodes are measured
* against it rather than against the supply. The nodes inside the generators
* are spelled out for each side because signoff renames nested nodes of an
* extracted half only where the name is written in full.
let rail_highp = v(xsmp.boost_rail)
let top_highp = v(xsmp.xboost98.boost_top)
let bottom_highp = v(xsmp.bottom98)
let pass_highp = v(xsmp.xboost98.pass_gate)
let gate_highp = v(xsmp.gate98)
let on_highp = v(xsmp.boost_park)
let rail_midp = v(xsmp.boost_rail)
let top_midp = v(xsmp.xboost765.boost_top)
let bottom_midp = v(xsmp.bottom765)
let pass_midp = v(xsmp.xboost765.pass_gate)
let gate_midp = v(xsmp.gate765)
let on_midp = v(xsmp.boost_on)
let rail_lowp = v(xslp.boost_rail)
let top_lowp = v(xslp.xboost.boost_top)
let bottom_lowp = v(xslp.bottom)
let pass_lowp = v(xslp.xboost.pass_gate)
let gate_lowp = v(xslp.gate)
let on_lowp = v(xslp.boost_on)
let rail_topxp = v(xsmp.boost_rail)
let top_topxp = v(xsmp.xboost_top.boost_top)
let bottom_topxp = v(xsmp.xboost_top.boost_bottom)
let pass_topxp = v(xsmp.xboost_top.pass_gate)
let gate_topxp = v(xsmp.gate_top)
let on_topxp = v(xsmp.reset_on)
let rail_topyp = v(xslp.boost_rail)
let top_topyp = v(xslp.xboost_top.boost_top)
let bottom_topyp = v(xslp.xboost_top.boost_bottom)
let pass_topyp = v(xslp.xboost_top.pass_gate)
let gate_topyp = v(xslp.gate_top)
let on_topyp = v(xslp.reset_on)

let rail_highn = v(xsmn.boost_rail)
let top_highn = v(xsmn.xboost98.boost_top)
let bottom_highn = v(xsmn.bottom98)
let pass_highn = v(xsmn.xboost98.pass_gate)
let gate_highn = v(xsmn.gate98)
let on_highn = v(xsmn.boost_park)
let rail_midn = v(xsmn.boost_rail)
let top_midn = v(xsmn.xboost765.boost_top)
let bottom_midn = v(xsmn.bottom765)
let pass_midn = v(xsmn.xboost765.pass_gate)
let gate_midn = v(xsmn.gate765)
let on_midn = v(xsmn.boost_on)
let rail_lown = v(xsln.boost_rail)
let top_lown = v(xsln.xboost.boost_top)
let bottom_lown = v(xsln.bottom)
let pass_lown = v(xsln.xboost.pass_gate)
let gate_lown = v(xsln.gate)
let on_lown = v(xsln.boost_on)
let rail_topxn = v(xsmn.boost_rail)
let top_topxn = v(xsmn.xboost_top.boost_top)
let bottom_topxn = v(xsmn.xboost_top.boost_bottom)
let pass_topxn = v(xsmn.xboost_top.pass_gate)
let gate_topxn = v(xsmn.gate_top)
let on_topxn = v(xsmn.reset_on)
let rail_topyn = v(xsln.boost_rail)
let top_topyn = v(xsln.xboost_top.boost_top)
let bottom_topyn = v(xsln.xboost_top.boost_bottom)
let pass_topyn = v(xsln.xboost_top.pass_gate)
let gate_topyn = v(xsln.gate_top)
let on_topyn = v(xsln.reset_on)

let worst = 0
foreach gen highp highn midp midn lowp lown topxp topxn topyp topyn
  let rail = rail_{$gen}
  let node_top = top_{$gen}
  let node_bottom = bottom_{$gen}
  let node_pass = pass_{$gen}
  let node_gate = gate_{$gen}
  let worst = max(worst, vecmax(abs(v(supply) - rail)))
  let worst = max(worst, vecmax(abs(rail)))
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
  let worst = max(worst, vecmax(abs(node_gate - on_{$gen})))
end
foreach side p n
  let worst = max(worst, vecmax(abs(v(xsm{$side}.gate_top) - v(vcm))))
  let worst = max(worst, vecmax(abs(v(xsl{$side}.gate_top) - v(vcm))))
end
* The floating gates of the reset switches reach the cascode that
* discharges gate_top, and the pull-up, cascode and vcm end of rp_gate.
foreach half xsmp xsmn xslp xsln
  let worst = max(worst, vecmax(abs(v({$half}.gate_top) - v({$half}.hold))))
  let worst = max(worst, vecmax(abs(v({$half}.rp_gate) - v({$half}.boost_rail))))
  let worst = max(worst, vecmax(abs(v({$half}.rp_gate) - v({$half}.up_b))))
  let worst = max(worst, vecmax(abs(v({$half}.rp_gate) - v({$half}.rp_mid))))
  let worst = max(worst, vecmax(abs(v({$half}.rp_gate) - v(vcm))))
  let worst = max(worst, vecmax(abs(v({$half}.rp_mid))))
end
let stress_max_v = worst

* The off reset switches face the top plates, whose swing in the first
* trials is set by the arrays and the code, not by the generators. The NMOS
* gate is left at 0 V and the PMOS gate at the boost rail, and both then float
* with the plate through their coupling capacitors.
let worst = 0
foreach side p n
  let worst = max(worst, vecmax(abs(v(xsm{$side}.gate_top) - v(x_{$side}))))
  let worst = max(worst, vecmax(abs(v(xsl{$side}.gate_top) - v(y_{$side}))))
  let worst = max(worst, vecmax(abs(v(xsm{$side}.rp_gate) - v(x_{$side}))))
  let worst = max(worst, vecmax(abs(v(xsl{$side}.rp_gate) - v(y_{$side}))))
end
let reset_gate_drain_v = worst

* ------------------------------------------------------------------------------
* Standby park
* ------------------------------------------------------------------------------

* The park figures come from bench/sample_post.py: the channel current of
* the parked switches and their plates.
wrdata sample_park.data v(park) v(top_rst) v(supply)
+ @n.xcopy_p9.nsg13_lv_nmos[ids] @n.xcopy_p8.nsg13_lv_nmos[ids]
+ @n.xcopy_n9.nsg13_lv_nmos[ids] @n.xcopy_n8.nsg13_lv_nmos[ids]
+ v(bp9) v(bp8) v(bn9) v(bn8)

* When park falls with track, the drivers of bits 9 and 8 must be off before
* their gate line rises 0.5 V.
let worst = 1
foreach side p n
  let gate_rise = -1
  let driver_off = -1
  let driver_off_b = -1
  meas tran gate_rise when v(xsm{$side}.gate98)=0.5 rise=1 from=$&park_fall > /dev/null
  meas tran driver_off when v(xdm{$side}.en_park)=$&half fall=1 from=$&park_fall > /dev/null
  meas tran driver_off_b when v(xdm{$side}.enb_park)=$&half rise=1 from=$&park_fall > /dev/null
  if gate_rise < 0 | driver_off < 0 | driver_off_b < 0
    let failures = failures + 1
    echo "no unpark event on side $side"
  end
  let worst = min(worst, gate_rise - max(driver_off, driver_off_b))
end
let unpark_order_ns = 1e9*worst

* The drivers must turn on only after every main gate is below 0.3 V.
let gates_low = -1
foreach gate xsmp.gate98 xsmn.gate98 xsmp.gate765 xsmn.gate765 xslp.gate xsln.gate
  let crossing = -1
  meas tran crossing when v($gate)=0.3 fall=1 from=$&reset_fall_b > /dev/null
  if crossing < 0
    let failures = failures + 1
    echo "no low gate for $gate"
  end
  let gates_low = max(gates_low, crossing)
end
let drivers_on = 1
foreach driver xdmp xdmn xdlp xdln
  let crossing = -1
  meas tran crossing when v({$driver}.en)=0.3 rise=1 from=$&reset_fall_b > /dev/null
  if crossing < 0
    let failures = failures + 1
    echo "no enable for $driver"
  end
  let drivers_on = min(drivers_on, crossing)
end
let main_off_ns = 1e9*(gates_low - reset_fall_b)
let driver_gap_ns = 1e9*(drivers_on - gates_low)

* ------------------------------------------------------------------------------
* Rails and vcm
* ------------------------------------------------------------------------------

let window_from = reset_fall_b - 3*tclk
let before_track = reset_fall_b - 3*tclk - 1n
let sampled_at = reset_fall_b - 1n
let boost_rail_low = 10
foreach rail xsmp.boost_rail xsmn.boost_rail xslp.boost_rail xsln.boost_rail
  let value = 1e30
  meas tran value min v($rail) from=$&window_from > /dev/null
  if value > 1e29
    let failures = failures + 1
    echo "no low point of $rail"
  end
  let boost_rail_low = min(boost_rail_low, value)
end
let vcm_avg = 1e30
meas tran vcm_avg avg v(vcm) > /dev/null
if vcm_avg > 1e29
  let failures = failures + 1
  echo "no value for vcm_avg"
end
let vcm_high = 1e30
meas tran vcm_high max v(vcm) from=$&window_from to=$&reset_fall_b > /dev/null
if vcm_high > 1e29
  let failures = failures + 1
  echo "no value for vcm_high"
end
let vcm_low = 1e30
meas tran vcm_low min v(vcm) from=$&window_from to=$&reset_fall_b > /dev/null
if vcm_low > 1e29
  let failures = failures + 1
  echo "no value for vcm_low"
end
let vcm_before = 1e30
meas tran vcm_before find v(vcm) at=$&before_track > /dev/null
if vcm_before > 1e29
  let failures = failures + 1
  echo "no value for vcm_before"
end
let vcm_sampled = 1e30
meas tran vcm_sampled find v(vcm) at=$&sampled_at > /dev/null
if vcm_sampled > 1e29
  let failures = failures + 1
  echo "no value for vcm_sampled"
end
let vcm_swing_mv = 1e3*(vcm_high - vcm_low)
let vcm_shift_mv = 1e3*(vcm_sampled - vcm_before)

echo "track_error_mv = $&track_error_mv"
echo "vgs_max_v = $&vgs_max_v"
echo "vgs_track_v = $&vgs_track_v"
echo "top_settle_mv = $&top_settle_mv"
echo "order_ns = $&order_ns"
echo "main_off_ns = $&main_off_ns"
echo "driver_gap_ns = $&driver_gap_ns"
echo "cal_gate_max_v = $&cal_gate_max_v"
echo "stress_max_v = $&stress_max_v"
echo "reset_gate_drain_v = $&reset_gate_drain_v"
echo "unpark_order_ns = $&unpark_order_ns"
echo "boost_rail_low_v = $&boost_rail_low"
echo "vcm_v = $&vcm_avg"
echo "vcm_swing_mv = $&vcm_swing_mv"
echo "vcm_shift_mv = $&vcm_shift_mv"
echo "measure_failures = $&failures"
.endc

.end
