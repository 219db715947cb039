tapir-column sample_msb: MSB sampling half alone on lumped plates
* ==============================================================================
* sample_msb.sp : MSB half alone, tracking error and device stress
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsupply supply      0     {vdd}
rsupply supply      vdd   1
vrefp   refp_source 0     {vrefp}
rrefp   refp_source vrefp 10
vrefn   refn_source 0     {vrefn}
rrefn   refn_source vrefn 10

* vcm is held by an ideal source, which overrides this half's share of the
* generator. In the converter the two sides kick vcm in opposite directions,
* while one half alone would pull it by the whole input step.
vcm_source vcm_ideal 0 {(vrefp+vrefn)/2}
rcm        vcm_ideal vcm 10

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

.param tclk  = {1/fclk}
.param tedge = 0.2n

* Cycles of the run, each one clock period:
*   0        conversion, plates at vrefp
*   1 to 3   track at vin = 0.2 V, plates start 0.8 V away
*   4, 5     conversion, plates to vrefp, then to vrefn
*   6 to 8   track at vin = 1.0 V, plates start 0.8 V away
*   9, 10    conversion, plates to vrefn, then to vrefp
vtrack track 0 pwl(0 0
+ {1*tclk} 0 {1*tclk+tedge} {vdd} {4*tclk} {vdd} {4*tclk+tedge} 0
+ {6*tclk} 0 {6*tclk+tedge} {vdd} {9*tclk} {vdd} {9*tclk+tedge} 0)
vreset top_rst 0 pwl(0 0
+ {1*tclk} 0 {1*tclk+tedge} {vdd} {4*tclk} {vdd} {4*tclk+tedge} 0
+ {6*tclk} 0 {6*tclk+tedge} {vdd} {9*tclk} {vdd} {9*tclk+tedge} 0)

* Park stays low, so bits 9 and 8 track with the rest. The parked case is
* judged in the sample bench of the whole converter.
vpark park 0 0

* input, stepped while the switches are open
vinput source 0 pwl(0 0.2 {5*tclk} 0.2 {5*tclk+1n} 1.0)
rinput source vin 200

* ------------------------------------------------------------------------------
* Ideal drivers
* ------------------------------------------------------------------------------

* Each plate is switched to its code level through 200 ohm while track is
* low and floats while it is high, 5 ns after track falls as in the
* converter.
.param delay = 5n
vcode  code  0 pwl(0 {vrefp}
+ {5*tclk} {vrefp} {5*tclk+tedge} {vrefn}
+ {9*tclk} {vrefn} {10*tclk} {vrefn} {10*tclk+tedge} {vrefp})
vdrive drive 0 pwl(0 {vdd}
+ {1*tclk} {vdd} {1*tclk+tedge} 0 {4*tclk+delay} 0 {4*tclk+delay+tedge} {vdd}
+ {6*tclk} {vdd} {6*tclk+tedge} 0 {9*tclk+delay} 0 {9*tclk+delay+tedge} {vdd})
.model driver_switch sw vt={vdd/2} vh=0 ron=200 roff=1e12
sdrive9 b9 code drive 0 driver_switch
sdrive8 b8 code drive 0 driver_switch
sdrive7 b7 code drive 0 driver_switch
sdrive6 b6 code drive 0 driver_switch
sdrive5 b5 code drive 0 driver_switch

* ------------------------------------------------------------------------------
* Device under test and plates
* ------------------------------------------------------------------------------

xdut vin b9 b8 b7 b6 b5 x vcm track top_rst park vrefp vrefn vdd 0 tapir_sample_msb

* MSB array on x in units of Cu = 38.3 fF, 3 fF of wiring on each plate,
* and on x 5 fF of wiring and the 1.3 Cu bridge. The LSB plates switch as
* these do, so the far end of the bridge moves with x, and x swings from
* below ground to above the supply as in the converter's first trials.
.param cu = 38.3f
.param step = {0.8*32/34}
vfar y_far 0 pwl(0 {(vrefp+vrefn)/2}
+ {4*tclk+delay} {(vrefp+vrefn)/2} {4*tclk+delay+tedge} {(vrefp+vrefn)/2+step}
+ {5*tclk} {(vrefp+vrefn)/2+step} {5*tclk+tedge} {(vrefp+vrefn)/2}
+ {9*tclk+delay} {(vrefp+vrefn)/2} {9*tclk+delay+tedge} {(vrefp+vrefn)/2-step}
+ {10*tclk} {(vrefp+vrefn)/2-step} {10*tclk+tedge} {(vrefp+vrefn)/2})
cplate9 x  b9 {16*cu}
cplate8 x  b8 {8*cu}
cplate7 x  b7 {4*cu}
cplate6 x  b6 {2*cu}
cplate5 x  b5 {cu}
cwire9  b9 0  3f
cwire8  b8 0  3f
cwire7  b7 0  3f
cwire6  b6 0  3f
cwire5  b5 0  3f
cx      x  0  5f
cbridge x  y_far {1.3*cu}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(supply) v(source) v(vin) v(vcm) v(x) v(top_rst) v(track)
.save v(b9) v(b8) v(b7) v(b6) v(b5)
.save v(xdut.gate98) v(xdut.bottom98) v(xdut.boost_park)
.save v(xdut.gate765) v(xdut.bottom765) v(xdut.boost_on) v(xdut.boost_rail)
.save v(xdut.xboost98.boost_top) v(xdut.xboost98.pass_gate)
.save v(xdut.xboost765.boost_top) v(xdut.xboost765.pass_gate)
.save v(xdut.gate_top) v(xdut.lift_b) v(xdut.reset_on) v(xdut.hold)
.save v(xdut.xboost_top.boost_top) v(xdut.xboost_top.boost_bottom) v(xdut.xboost_top.pass_gate)
.save v(xdut.rp_gate) v(xdut.rp_mid) v(xdut.up_b)

.tran 0.5n {11*tclk}

.control
run

* ------------------------------------------------------------------------------
* Tracking
* ------------------------------------------------------------------------------

* Each plate against the input source 1 ns before the switches open, after
* a 0.8 V step in each direction.
let half = v(supply)[0]/2
let failures = 0
let reset_fall_a = -1
let reset_fall_b = -1
meas tran reset_fall_a when v(top_rst)=$&half fall=1 > /dev/null
meas tran reset_fall_b when v(top_rst)=$&half fall=2 > /dev/null
if reset_fall_a < 0 | reset_fall_b < 0
  let failures = failures + 1
  echo "no top_rst edge"
end
let worst = 0
foreach edge reset_fall_a reset_fall_b
  let edge_at = $edge - 1n
  foreach node b9 b8 b7 b6 b5
    let diff = v($node) - v(source)
    let value = 1e30
    meas tran value find diff at=$&edge_at > /dev/null
    if value > 1e29
      let failures = failures + 1
      echo "no value of $node at $edge"
    end
    let worst = max(worst, abs(value))
  end
end
let track_error_mv = 1e3*worst

* ------------------------------------------------------------------------------
* Device stress
* ------------------------------------------------------------------------------

* The boosted nodes of the three generators against each other and the rails,
* the gate lines against their on lines, and the floating reset gates against
* their neighbours. Only these pairs are read, so the logic-driven devices
* lie outside this figure (datasheet, section 10).
let rail_upper = v(xdut.boost_rail)
let top_upper = v(xdut.xboost98.boost_top)
let bottom_upper = v(xdut.bottom98)
let pass_upper = v(xdut.xboost98.pass_gate)
let gate_upper = v(xdut.gate98)
let on_upper = v(xdut.boost_park)
let rail_lower = v(xdut.boost_rail)
let top_lower = v(xdut.xboost765.boost_top)
let bottom_lower = v(xdut.bottom765)
let pass_lower = v(xdut.xboost765.pass_gate)
let gate_lower = v(xdut.gate765)
let on_lower = v(xdut.boost_on)
let rail_reset = v(xdut.boost_rail)
let top_reset = v(xdut.xboost_top.boost_top)
let bottom_reset = v(xdut.xboost_top.boost_bottom)
let pass_reset = v(xdut.xboost_top.pass_gate)
let gate_reset = v(xdut.gate_top)
let on_reset = v(xdut.reset_on)
let worst = 0
foreach gen upper lower reset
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
let worst = max(worst, vecmax(abs(v(xdut.gate_top) - v(vcm))))
let worst = max(worst, vecmax(abs(v(xdut.gate_top) - v(xdut.hold))))
let worst = max(worst, vecmax(abs(v(xdut.rp_gate) - v(xdut.boost_rail))))
let worst = max(worst, vecmax(abs(v(xdut.rp_gate) - v(xdut.up_b))))
let worst = max(worst, vecmax(abs(v(xdut.rp_gate) - v(xdut.rp_mid))))
let worst = max(worst, vecmax(abs(v(xdut.rp_gate) - v(vcm))))
let worst = max(worst, vecmax(abs(v(xdut.rp_mid))))
let stress_max_v = worst

* off reset switches, gate against the plate that they face
let reset_gate_plate_v = max(vecmax(abs(v(xdut.gate_top) - v(x))), vecmax(abs(v(xdut.rp_gate) - v(x))))

* swing of x in the conversions, so a run that never moved x shows
let x_high = vecmax(v(x))
let x_low = vecmin(v(x))

echo "track_error_mv = $&track_error_mv"
echo "stress_max_v = $&stress_max_v"
echo "reset_gate_plate_v = $&reset_gate_plate_v"
echo "x_high_v = $&x_high"
echo "x_low_v = $&x_low"
echo "measure_failures = $&failures"
.endc

.end
