tapir_comparator bias start-up after fast and slow supply ramps
* ==============================================================================
* startup.sp : bias start-up after fast and slow supply ramps
* ==============================================================================

.param vcm   = 0.6
.param ramp  = 10n
.param floor = 0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* floor = 1 holds every supply at its final value for the operating point
vsup   supply 0 pwl(0 {floor*vdd} {ramp} {vdd})
rsup   supply vdd 1
vdrv   drive  0 pwl(0 {floor*vdd} {ramp} {vdd})

* ------------------------------------------------------------------------------
* Clock, enable and inputs
* ------------------------------------------------------------------------------

* latch held in reset, clk follows the supply
rck    clock_b 0 1k
xck    clk clock_b drive 0 sg13g2_inv_1
ren    drive cmp_en 1k

vcm    common 0 pwl(0 {floor*vcm} {ramp} {vcm})
rinp   common inp 1k
rinn   common inn 1k
xtopp  inp 0 cap_cmim w=31.6u l=31.6u
xtopn  inn 0 cap_cmim w=31.6u l=31.6u

* ------------------------------------------------------------------------------
* Comparator and load
* ------------------------------------------------------------------------------

xdut   inp inn clk cmp_en comp vdd 0 tapir_comparator
xload  comp_load comp drive 0 sg13g2_inv_1

.nodeset v(xdut.bias_n)=0.25 v(comp)=0 v(xdut.comp_b)={vdd}

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* The working current comes from an operating point pushed into the working
* state. Both ramps start from zero with uic, so no operating point can
* choose the working state for them.
.control
option noinit
save i(vsup)

alterparam floor = 1
reset
op
let work_i = -i(vsup)
set work_value = "$&work_i"

alterparam floor = 0
alterparam ramp = 10n
reset
tran 10n 2.01u uic
meas tran fast_i find i(vsup) at=2.01u

alterparam ramp = 100u
reset
tran 100n 102u uic
meas tran slow_i find i(vsup) at=102u

let bias_ratio = tran2.slow_i / tran1.fast_i
let bias_level = -tran1.fast_i / $work_value
let bias_ua = -1e6 * tran1.fast_i
print bias_ratio
print bias_level
print bias_ua
.endc

.end
