tapir-column convert: calibration then a 490 kHz sine
* ==============================================================================
* convert.sp : whole converter from reset on a -0.5 dBFS sine
* ==============================================================================

.include ../spice/tapir_core.spice
.include supplies.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* -0.5 dBFS of 1.6 Vpp differential, 200 ohm source on each input
.param fin=490k amp={0.4 * 10**(-0.5/20)}
vinp inp_src 0 sin(0.6 {amp} {fin})
vinn inn_src 0 sin(0.6 {-amp} {fin})
rinp inp_src vin_p 200
rinn inn_src vin_n 200

.param tr={14.25/fclk}
vrst rst_src 0 pwl(0 0 {tr} 0 {tr+200p} {vdd})
rrst rst_src rst_n 50
xpin_rst_n rst_n 0 cparasitic c=1p

xadc vin_p vin_n vrefp vrefn clk rst_n low low low low low low
+ low low low low low low low low low low low low low
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 valid cal_done vdd 0 tapir_adc

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Reset, 54 cycles of calibration, then 33 conversions of 14 cycles.
.control
save v(valid) v(cal_done) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
+ v(xadc.xcore.xcdac_p.t4) v(xadc.xcore.xcdac_p.t3) v(xadc.xcore.xcdac_p.t2)
+ v(xadc.xcore.xcdac_p.t1) v(xadc.xcore.xcdac_p.t0)
+ v(xadc.xcore.xcdac_n.t4) v(xadc.xcore.xcdac_n.t3) v(xadc.xcore.xcdac_n.t2)
+ v(xadc.xcore.xcdac_n.t1) v(xadc.xcore.xcdac_n.t0)
tran 10n 37.7u uic
.include trim_plates.inc
linearize v(valid) v(cal_done) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
wrdata convert.data v(valid) v(cal_done) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.endc
.end
