tapir_comparator decisions after overdrive, and supply power
* ==============================================================================
* comparator.sp : decisions after overdrive, and supply power
* ==============================================================================

.param period = {1/fclk}
.param start  = 50n
.param edge   = 2n
.param skew   = 0.5n
.param vcm    = 0.6
.param big    = 0.4
.param small  = 0.25m

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* The driver and load cells sit on their own supply, so vsup carries the
* comparator current alone.
vsup   supply 0 {vdd}
rsup   supply vdd 1
vdrv   drive  0 {vdd}

* ------------------------------------------------------------------------------
* Clock and enable
* ------------------------------------------------------------------------------

vck    clock_b_src 0 pulse({vdd} 0 {start} 0.2n 0.2n {period/2-0.2n} {period})
rck    clock_b_src clock_b 100
xck    clk clock_b drive 0 sg13g2_inv_1

* enable low for the first two cycles, for the idle power
ven    enable_src 0 pwl(0 0 {start+2*period+skew} 0 {start+2*period+skew+0.2n} {vdd})
ren    enable_src cmp_en 1k

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* Eight-cycle pattern from the first enabled cycle: -0.8 V, +0.5 mV, +0.8 V,
* -0.5 mV, then +0.5 mV and -0.5 mV twice, each change a skew after the
* rising edge of clk. The small alternations catch a latch that holds its
* last decision when it cannot resolve.
.param t0 = {start+2*period+skew}
vinp   inp_src 0 pwl(0 {vcm}
+  {t0}            {vcm}        {t0+edge}            {vcm-big}
+  {t0+period}     {vcm-big}    {t0+period+edge}     {vcm+small}
+  {t0+2*period}   {vcm+small}  {t0+2*period+edge}   {vcm+big}
+  {t0+3*period}   {vcm+big}    {t0+3*period+edge}   {vcm-small}
+  {t0+4*period}   {vcm-small}  {t0+4*period+edge}   {vcm+small}
+  {t0+5*period}   {vcm+small}  {t0+5*period+edge}   {vcm-small}
+  {t0+6*period}   {vcm-small}  {t0+6*period+edge}   {vcm+small}
+  {t0+7*period}   {vcm+small}  {t0+7*period+edge}   {vcm-small}
+  {t0+8*period}   {vcm-small}  {t0+8*period+edge}   {vcm-big}) r={t0+edge}
vinn   inn_src 0 pwl(0 {vcm}
+  {t0}            {vcm}        {t0+edge}            {vcm+big}
+  {t0+period}     {vcm+big}    {t0+period+edge}     {vcm-small}
+  {t0+2*period}   {vcm-small}  {t0+2*period+edge}   {vcm-big}
+  {t0+3*period}   {vcm-big}    {t0+3*period+edge}   {vcm+small}
+  {t0+4*period}   {vcm+small}  {t0+4*period+edge}   {vcm-small}
+  {t0+5*period}   {vcm-small}  {t0+5*period+edge}   {vcm+small}
+  {t0+6*period}   {vcm+small}  {t0+6*period+edge}   {vcm-small}
+  {t0+7*period}   {vcm-small}  {t0+7*period+edge}   {vcm+small}
+  {t0+8*period}   {vcm+small}  {t0+8*period+edge}   {vcm+big}) r={t0+edge}
rinp   inp_src inp 1k
rinn   inn_src inn 1k

* top plates, 1.5 pF each
xtopp  inp 0 cap_cmim w=31.6u l=31.6u
xtopn  inn 0 cap_cmim w=31.6u l=31.6u

* ------------------------------------------------------------------------------
* Comparator and load
* ------------------------------------------------------------------------------

xdut   inp inn clk cmp_en drive comp vdd 0 tapir_comparator
xload  comp_load comp drive 0 sg13g2_inv_1
xwire  comp 0 cparasitic c=10f

.nodeset v(xdut.bias_n)=0.25
.ic v(comp)=0

* ------------------------------------------------------------------------------
* Run and checks
* ------------------------------------------------------------------------------

.tran 1n {start+18.5*period}

.control
option noinit
save v(clk) v(comp) v(supply) i(vsup)
run
let half = vecmax(v(supply)) / 2

* power from vsup, latch in reset and then clocking
let power = -v(supply) * i(vsup)
meas tran rise1 when v(clk)=$&half rise=1
meas tran rise3 when v(clk)=$&half rise=3
meas tran rise19 when v(clk)=$&half rise=19
let idle_from = rise1 + 10n
meas tran idle_power avg power from=$&idle_from to=$&rise3
meas tran clocked_power avg power from=$&rise3 to=$&rise19

* decisions
* Each is read at the rising edge that ends its cycle. A read edge that does
* not move on counts as wrong, because a failed measure keeps its old value.
let expected = vector(8)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 1
let expected[3] = 0
let expected[4] = 1
let expected[5] = 0
let expected[6] = 1
let expected[7] = 0
let wrong = 0
let last_read = rise3
let j = 0
while j < 16
  let edge_number = j + 4
  meas tran read_at when v(clk)=$&half rise=$&edge_number
  meas tran level find v(comp) at=$&read_at
  let bit = level gt half
  if bit ne expected[j % 8]
    let wrong = wrong + 1
  end
  if read_at lt last_read + 30n
    let wrong = wrong + 1
  end
  let last_read = read_at
  let j = j + 1
end

let decisions_wrong = wrong
let supply_uw = 1e6 * clocked_power
let idle_uw = 1e6 * idle_power
print decisions_wrong
print supply_uw
print idle_uw
.endc
