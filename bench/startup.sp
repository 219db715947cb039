tapir_comparator bias start-up after fast and slow supply ramps
* ==============================================================================
* startup.sp : bias start-up after fast and slow supply ramps
* ==============================================================================

.param vcm     = 0.6
.param ramp    = 10n
.param settled = 0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* settled = 1 holds every supply at its final value for the operating point
vsup   supply 0 pwl(0 {settled*vdd} {ramp} {vdd})
rsup   supply vdd 1
vdrv   drive  0 pwl(0 {settled*vdd} {ramp} {vdd})

* ------------------------------------------------------------------------------
* Clock, enable and inputs
* ------------------------------------------------------------------------------

* latch held in reset, clk follows the supply, full tail
rck    clock_b 0 1k
xck    clk clock_b drive 0 sg13g2_inv_1
ren    drive cmp_en 1k
rplo   pre_low 0 1k

vcm    common 0 pwl(0 {settled*vcm} {ramp} {vcm})
rinp   common inp 1k
rinn   common inn 1k
xtopp  inp 0 cap_cmim w=31.6u l=31.6u
xtopn  inn 0 cap_cmim w=31.6u l=31.6u

* step guard: a breakpoint every 36 ps over the first 100 ns of each run
* (1389 pulses of 72 ps), which holds the step under 20 ps while the supply
* ramps and the SR latch resolves, and leaves the rest of each run free
vguard guard 0 pulse(0 1m 0 36p 36p 0 72p 1389)
rguard guard 0 1k

* ------------------------------------------------------------------------------
* Comparator and load
* ------------------------------------------------------------------------------

xdut   inp inn clk cmp_en drive pre_low comp vdd 0 tapir_comparator
xload  comp_load comp drive 0 sg13g2_inv_1

.nodeset v(xdut.bias_n)=0.25
.ic v(comp)=0

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* The bias current is read as the comparator's supply current with the latch
* in reset, which is the beta multiplier, the start-up leg and the preamplifier
* tail. Both ramps start from zero with uic, so no operating point can choose
* the working state for them. The working current is read 1 us into a run
* from an operating point pushed into the working state. comp is held by .ic
* there, because the operating point alone left the SR latch at its
* metastable point at ff_hot, with its crowbar current.

.control
option noinit
save i(vsup)

* working state
alterparam settled = 1
reset
tran 10n 1u
meas tran work_i find i(vsup) at=1u

* 10 ns ramp, steps under 20 ps through the ramp and 90 ns after it (the
* step guard): the SR latch regenerates with a time constant near 20 ps, and
* at longer steps the Gear integrator damps that growth, so the latch sat at
* its metastable point with its crowbar current
alterparam settled = 0
alterparam ramp = 10n
reset
tran 10n 2.01u uic
meas tran fast_i find i(vsup) at=2.01u

* 100 us ramp
alterparam ramp = 100u
reset
tran 100n 102u uic
meas tran slow_i find i(vsup) at=102u

* figures
let bias_ratio = tran3.slow_i / tran2.fast_i
let bias_level = tran2.fast_i / tran1.work_i
let bias_ua = -1e6 * tran2.fast_i
print bias_ratio
print bias_level
print bias_ua
.endc

.end
