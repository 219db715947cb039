tapir-column power: four conversions at 1 MS/s
* ==============================================================================
* power.sp : power from the supply and both references while converting
* ==============================================================================

.include ../spice/tapir_core.spice
.include supplies.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* -0.5 dBFS sine at 490 kHz, trim preloaded at 32 so conversions start at once
.param fin=490k amp={0.4 * 10**(-0.5/20)}
vinp inp_src 0 sin(0.6 {amp} {fin})
vinn inn_src 0 sin(0.6 {-amp} {fin})
rinp inp_src vin_p 200
rinn inn_src vin_n 200

.param tr={14.25/fclk}
vrst rst_src 0 pwl(0 0 {tr} 0 {tr+200p} {vdd})
rrst rst_src rst_n 50
xpin_rst_n rst_n 0 cparasitic c=1p
vhigh high_src 0 {vdd}
rhigh high_src high 50
xpin_high high 0 cparasitic c=1p

xadc vin_p vin_n vrefp vrefn clk rst_n high high low low low low low
+ low low low low low low low low low low low low low
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 valid cal_done to5 to4 to3 to2 to1 to0 vdd 0 tapir_adc

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Four conversions of 14 cycles from the first track cycle after reset.
.control
save v(vdd) v(vrefp) v(vrefn) i(vsup) i(vrefp) i(vrefn) v(par_fclk)
tran 10n 6u uic
let tstart = 15 / v(par_fclk)[0]
let tstop = tstart + 56 / v(par_fclk)[0]
let pvdd = -v(vdd) * i(vsup)
let pvrefp = -v(vrefp) * i(vrefp)
let pvrefn = -v(vrefn) * i(vrefn)
meas tran vdd_w avg pvdd from=$&tstart to=$&tstop
meas tran vrefp_w avg pvrefp from=$&tstart to=$&tstop
meas tran vrefn_w avg pvrefn from=$&tstart to=$&tstop
let vdd_uw = vdd_w * 1e6
let vrefp_uw = vrefp_w * 1e6
let vrefn_uw = vrefn_w * 1e6
let total_uw = vdd_uw + vrefp_uw + vrefn_uw
print vdd_uw vrefp_uw vrefn_uw total_uw
.endc
.end
