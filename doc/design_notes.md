# tapir-column design notes

Each entry below is a failure met while the converter was designed, with its
cause and its fix. Figures come from schematic runs at the typical corner
unless an entry says otherwise.

## 1 Whole circuit

### 1.1 Operating point of the whole converter

The first calibrate run stopped before time zero: gmin and source stepping
failed and every node read NaN. The analog core alone found its operating
point, and the controller with its bridges alone did too. Together they did
not. Every whole-circuit bench now starts its transient from zero with `uic`,
which is a power-up: the bias starts, vcm charges and the controller sees
its reset, all before reset release at 14.25 clock periods.

### 1.2 Run time of the whole circuit

The first transients ran at about 60 s of CPU per simulated microsecond, so
the convert bench (38.5 us) would have taken 40 minutes. Device evaluation was
90 % of the time, and the time points came in bursts of about 56 at every
clock edge. XSPICE cuts trtol to 1 as soon as the deck holds a code model. The drivers
lost their NAND and NOR pre-logic (see 2.1), which took 130 of the 570 MOS
devices out. The spice options became `reltol=1e-3 xtrtol=3 chgtol=1e-13`
with method gear, which brought an 8 us run from 564 s to 74 s of CPU
(conv8 scratch runs at tt). The last two were later set back to their
defaults (see 1.3 and 1.4). Loosening reltol to 1e-3 moved single codes of a
fast sine by 1 LSB, which is a shift of the sampling instant of under 1 ns.
The final values of the charge-redistribution nodes are set by charge
conservation, which the step size does not change.

### 1.3 Time step too small at the comparator's decisions

Whole-circuit runs stopped at random with 'timestep too small ... cause
unrecorded', at 0.2 to 11 ns after a falling clock edge. `rshunt=1e12`, a 1 pF
pin on every bench logic input and two pulse sources whose corners forced
time points 0.7 to 4.2 ns after each falling clock edge made most runs finish,
but the two cases of extra bridge coupling of the five-bit trim (benches
calibrate_17 and calibrate_18) still stopped, at 4.501 us and 4.572 us.
A saved run of calibrate_18 showed the cause. After the forced time point the
step doubled from 13 ps to 0.1 ns while the StrongARM arms sat near 0.5 V in
regeneration, whose time constant is near 20 ps. With a step several times
that constant, Gear integration turns the unstable mode of the latch into a
decaying or sign-flipping one, the SR latch saw both arms low, and Newton
failed at every shorter step. The step grew because `chgtol=1e-13`, chosen
for speed, put the charge tolerance of the truncation-error check far above
the few femtocoulombs on a latch node. With chgtol at its default of 1e-14
and the forced time points gone, both cases finished with trim codes 17 and
18. The calibrate bench at ss_cold then stopped the same way at 1.215 us, with
0.4 mV at the latch input, both arms falling together and steps of 0.1 ns.
The tolerance of the truncation-error check was still three times its XSPICE
default (`xtrtol=3`, chosen for speed). With `xtrtol=1` as well that run
finished with trim code 16, as did a run with chgtol 1e-15. Runs with chgtol
1e-14 and 1e-15 gave the same 32 codes on the convert bench.

### 1.4 Wrong decisions at the larger step

The first whole-circuit sine after the latch fix gave 44.7 dB and a worst
error of 5.1 LSB (convert, tt, schematic, chgtol 1e-13). The errors grew where
the residue of some bit was small, and they were numerical, for the same bench
with chgtol 1e-14 gave 62.5 dB and 0.49 LSB. The tighter tolerance raised the
convert run from 425 s to 650 s of CPU, over the 10 minutes allowed to one run.
Kit inverters replaced the kit buffers that stand for the controller's 30
output drivers, and the controller hands those signals over inverted, which
took 62 devices out and cut the time of a calibrate run by 19 %.

### 1.5 Convert bench in two runs

With the XSPICE truncation tolerance back at its default (see 1.3), one convert run
from reset through calibration and 32 conversions took 625 s to 664 s of CPU
at the three corners, with the same codes as before. The bench now makes two
runs. The first starts from reset, calibrates and converts 16 samples of the
sine. The second starts from reset with the trim code of the first preloaded
and converts 16 more samples of the same sine, whose phase is set so that its
samples follow those of the first run. One sine fit over the 32 codes and
their sampling instants gives SNDR and the worst error. The second run first
started its sine off mid-scale, at the phase where the first run stopped, and
at ss_cold it stopped with 'timestep too small' at 22 ns while the supply
ramped. It now starts the same sine a whole number of input periods later, at
mid-scale. The first two-run bench also drove each input with half the
amplitude, so the fit read 242 LSB and 55.3 dB. Each input now swings 0.378 V,
and the bench prints the fitted amplitude (convert, tt, schematic, 62.1 dB).

### 1.6 Run time with the drawn CDAC

With every whole-circuit bench on the extracted CDAC and eight runs sharing
the machine, the calibrated run of the convert bench took 537 s of CPU and
the offset bench 463 s, close to the 10 minutes allowed to one ngspice run.
The extraction itself costs little (calibrate, tt, 126 s extracted against
124 s from the schematic on an idle machine), and the rise comes from the
load. The convert bench now makes three runs, calibration with 10 conversions
and two preloaded runs of 11, still 32 conversions in one fit (395 s, 340 s
and 317 s at tt, with one other run beside it). The first three-run bench
took the sine of both preloaded runs a whole number of periods on, so their
samples fell on the same phases and the third run repeated the second run's
11 codes. The second preloaded run now takes the sine half a period further,
still starting at mid-scale (convert, tt, extracted, 61.4 dB). The offset bench ramps over ten conversions instead of
thirteen and stops at 12 us, which leaves 9 conversions on the ramp against
the 8 that its readout needs (367 s at tt).

### 1.7 Bridge-coupling cases on the six-bit trim

The two cases of extra coupling from x to y were sized for the five-bit
table, 0.3 fF and 0.7 fF for codes 17 and 18 about the old reset code 16. On
the six-bit cell the nominal crossing lies between codes 31 and 32, so they
were sized again from the committed table (cdac_trim, tt, extracted). Coupling
C adds to the 57.9 fF bridge, and 0.57 fF and 1.03 fF put the crossing
mid-step above codes 32 and 33. Both searches then end on the last code below
the crossing, and the fit of two equal results ties between that code and the
next and takes the next, so the cases expect codes 33 and 34.

The first runs (calibrate_33 and calibrate_34, tt, extracted) printed
trim_code 32 and 33, one below the derived codes, with step_error_lsb of
+0.135 and +0.141 LSB. That matches E' at codes 33 and 34, not at 32 and 33.
The calibrate bench reads the trim pins at 5.89 us, but with the six-bit
searches and the fit calibration takes 69 cycles, and the controller sets the
fitted code together with cal_done at 5.894 us. The reading therefore holds
the second search's result. A copy of the same deck that also read the pins
at 6.2 us, after cal_done, gave codes 33 and 34, and its trim trace showed
the second search ending on 32 and 33. The cases are kept as derived. Their
code rows fail by one code until the calibrate bench reads the trim pins
after cal_done.

The bridge case was first checked with E' = (E + 31) Cb / (Cb + C) - 31,
which gave -2.17 LSB at the reset code and a crossing 0.03 LSB below code 42.
Its run read -2.29 LSB at code 32 and ended on code 42 with +0.197 LSB, and
copies of the deck with the code preloaded read +2.494 LSB at code 42 without
the case (+2.495 in the table) and +0.376 LSB at code 43 with it. The shift
that the case causes falls from 2.47 LSB at code 32 to 2.30 LSB at code 42,
where that form has it rise. The test port reads E = 32 (1 - w), where w is
the LSB array's weight in MSB units, not C_L / Cb - 31, and the two differ
at second order in E. Scaling C_L / Cb by Cb / (Cb + C) and reading E back
as 32 (1 - w) puts every reading of the three cases within 0.03 LSB of the
table, and gives -0.53 LSB per fF near code 32 against the 0.63 LSB per fF
of the smaller five-bit bridge. The case comments use that relation. The
table below gives each reading (tt, extracted CDAC) beside E' from the
committed table.

| Case | C (fF) | Code | E' from table (LSB) | Read (LSB) | Run |
|---|---|---|---|---|---|
| calibrate_33 | 0.57 | 32 | -0.124 | -0.121 | calibrate_33, raw |
| calibrate_33 | 0.57 | 33 | +0.132 | +0.135 | calibrate_33, step |
| calibrate_34 | 1.03 | 32 | -0.368 | -0.363 | calibrate_34, raw |
| calibrate_34 | 1.03 | 34 | +0.135 | +0.141 | calibrate_34, step |
| calibrate_bridge | 4.71 | 32 | -2.322 | -2.292 | calibrate_bridge, raw |
| calibrate_bridge | 4.71 | 42 | +0.169 | +0.197 | calibrate_bridge, step |
| calibrate_bridge | 4.71 | 43 | +0.348 | +0.376 | deck copy, code 43 preloaded |

### 1.8 Truncation tolerance of the whole-circuit runs

The standby rows would have taken CI past its CPU budget at the run time of
1.6, and every whole-circuit run spent about 85 % of its time evaluating the
kit's MOS models at 240 time points a clock cycle. With `xtrtol=1` the points
bunched at both clock edges (about 57 after each falling edge and 86 after
each rising one, with a third of all points rejected). A global B-source
guard that forced 20 ps steps after each falling edge, with the tolerance
loosened elsewhere, took more points than it saved, because its own steps
were rejected.

`xtrtol=3` with chgtol left at 1e-14 gave the same results as `xtrtol=1` on
the design before the standby mode: the same 32 codes of the convert bench
at ss_cold (1000 s against 702 s of CPU) and at ff_hot (1179 s against
774 s), the same 8 codes of the offset bench at ss_cold, and trim codes 32
and 33 with step errors within 0.004 LSB on calibrate at ss_cold and
calibrate_33 at tt (schematic blocks, extracted CDAC). On the design with the
sampling halves it was not robust. Besides the power-up of 1.10, a whole CI
run with `xtrtol=3` stopped on 'timestep too small' in four runs: calibrate
at ss_cold on seeds 2 (27 ns) and 6 (3.07 us), one case of calibrate_offset
at ss_cold (3.07 us) and the standby run of dc_levels at ff_hot (1.25 us),
and the demo at tt stopped in a standby conversion at 12.26 us, 5.6 ns after
the edge that releases the top plates. With `xtrtol=2` the same two calibrate
seeds, the dc_levels standby run at ff_hot and the demo went through (trim
code 32 with +0.028 and +0.013 LSB on the two seeds), so the whole-circuit
runs use `xtrtol=2`, which cut the iterations of a run by about a fifth
against `xtrtol=1`. The step through a regeneration grows by the cube root
of the tolerance, to about 1.26 times that of `xtrtol=1`, which keeps it
under the 1.5 latch time constants where Gear integration of the unstable
mode starts to alternate. The lone-comparator decks hold no code model and
keep their own forced steps.

### 1.9 One calibration a corner for the level benches

The DC levels, the mid-scale check, the over-range inputs and the reset in
mid-conversion each began with a 69-cycle calibration of their own, in two
benches and five runs a corner. The dc_levels bench now calibrates once a
corner, after a reset in the fourth bit cycle of a preloaded conversion, and
converts a mid-scale input twice, which gives the rows reset_recovery and
midscale_code from one run. Its trim code then goes through trim_load into
two runs side by side: the full-mode DC levels with each input beyond full
scale followed by a DC level of the other sign, whose error from its ideal
code is the over-range recovery, and the standby DC levels with one full-mode
conversion before and one after. Every preloaded run reads trim after its
first edge and fails unless it holds the code loaded. The over-range rows,
held before at ss_cold and ff_hot, now hold at tt too, because the run is
there anyway. The offset bench ramps one LSB over four conversions in place
of six LSB over eight, so the samples still fall a quarter LSB apart and its
run is 5.05 us long in place of 9.1 us (offset, tt, nominal: -0.01 LSB).

### 1.10 Logic inputs high from time zero

With `xtrtol=3`, the two preloaded runs of the convert bench at ss_cold
stopped at 27 ns with 'timestep too small', while the supply was still
ramping, and so did the same decks with `xtrtol=5`, at 25 ns. The calibrated
run, whose logic inputs all start low, went through. The preloaded runs held
trim_load and the set trim inputs at vdd from time zero, ahead of the supply.
A copy of the deck whose high inputs rose with the supply, over the same
50 ns, went through the ramp, as did one whose supply rose over 100 ns. Every
logic input of the whole-circuit benches that is high from the start now
rises with the supply (the pin high of the benches' supplies, and the
preload and test-port pins), which is also what a pad can do at power-up.
`xtrtol=7` stopped at 13.1 us, in a conversion.

## 2 Blocks

### 2.1 Bottom-plate drivers

The first drivers had a NAND and a NOR ahead of each output pair, ten devices
a bit. The controller already gives the complement code (dac_n), so each side
now takes the other side's code and drives a stacked tri-state inverter of
four devices, with the enable pair next to the plate.

### 2.2 Trim plates below ground

The first calibration run reached -0.23 V on a trim plate. Wider select
switches did not cure it, and a later run reached -0.5 V. The plates went
below ground at the start of a trial, where the trim code drops the bit just
tested while the drivers return from state B to state A. The dropped plate
was still at vss from its selected state and followed y down by 0.6 V before
the top-plate reset caught it. A selected plate is now held at vcm rather
than vss through a transmission gate, which is on while the bit is selected
or top_rst is high. A dropped plate then starts from vcm, and the lowest
trim plate voltage in calibration is +3.7 mV (calibrate, tt, schematic).
The plan's NMOS to vss and separate reset gate became one transmission gate
per bit.

### 2.3 Comparator

The start-up leg of the bias first stayed on, because its pull-down was
weaker than its pull-up. Equal branches with 5 kOhm gave 17 uA a branch, so
the bias became a 1:2 mirror with 6.5 kOhm. Decisions at 0.5 mV followed the
previous decision, because the SR latch's NAND inputs loaded the two latch
outputs differently depending on comp. An inverter on each output fixed it.
The latch offset was 1.5 mV referred to the input with a 1u/0.2u NMOS pair,
and is now 0.56 mV with a limited latch tail and larger pairs (30 seeds at
tt, comparator alone).

The first whole-circuit sine gave 49.1 dB (convert, tt). The comparator's
decisions in the converter were wrong for inputs up to 2 mV, always keeping
the previous decision. The preamplifier output followed the input with its
gain of 4.7, but the StrongARM, whose tail was a 6 uA mirror to keep its
offset sensitivity low, reached a stable balanced state with both arms at
0.7 V for latch inputs below about 8 mV, so the SR latch kept its state. The
tail is now a plain 2 um switch. The comparator bench passed with the old
latch because each small input followed a large one. It now also alternates
+0.5 mV and -0.5 mV four times, and with the old latch it counts 4 wrong
decisions.

### 2.4 Sampling switches

The first bootstrap turn-off fought itself, because the capacitor's input
NMOS gated by the boosted line opposed the bottom-plate pull-down, so a
transmission gate driven by logic now connects the input. The capacitor's
bottom plate fell to -0.47 V at turn-on while it floated, so a clamp holds it
until the input gate opens. vcm dipped 133 mV at track start, because NMOS
reset switches conduct much harder toward the low plate, and PMOS devices in
parallel brought the swing to 35 mV. The top-plate reset was too weak at
ss_cold with a 7 um boost capacitor, and 9 um gives 0.03 mV of settling
error.

### 2.5 Controller in d_cosim

The Verilator shim of ngspice 45 tests output bits with an int shift, so bits
31 and up of the output vector read wrong. vlnggen names its library after
the first argument that ends in .v and exits 0 on failure, so the make rule
passes the wrapper through a .v link and checks that the library exists.

A CI run on a 2-core machine then read 44 of the 64 words of the bit-order
bench wrong (cosim_order), while every run here read none. The cause is in
the d_cosim model of ngspice 45. It keeps the last value sent on each output
in event memory that it allocates and never initialises, and it sends an
output only when the shim's value differs from that memory. Where the stale
memory happens to hold {ONE, STRONG}, an output whose first value is ONE is
never sent and its node stays at ZERO until the bit toggles. Valgrind's
memcheck reports the reads of that memory (ngspice -b on the bit-order deck,
827 errors from 4 contexts in digital.cm). With realloc preloaded to leave
{ONE, STRONG} in new memory, the shipped shim gives 52 mismatches here, and
the other 11 stale values give none. The shipped shim also frees its
VerilatedContext at the end of Cosim_setup while the model keeps a pointer
to it.

The project now builds its own shim, rtl/tapir_cosim_shim.cpp. It keeps the
context for the life of the model, tests bits with a 64-bit mask, and sends
every output twice at start, at RESISTIVE strength on the first step and at
STRONG on the second, so that one of the two differs from whatever the stale
memory holds. The bridges read only the state. tests/test_cosim_shim.py runs
the bit-order deck with each of the 12 stale values preloaded, and all 12
read 0 mismatches with the new shim.

### 2.6 Start-up bench read a metastable SR latch

The first startup run gave a current 13 uA above the working value after the
10 ns supply ramp, although the bias itself had started (bias_n at its working
0.248 V). The SR latch after the StrongARM sat at its metastable point with both
outputs at 0.59 V and drew crowbar current. The run took 10 ns steps, and the
latch regenerates with a time constant near 20 ps, so Gear integration at that
step damps the growth and the unstable point behaves as if it were stable. The
fast-ramp run now limits the step to 20 ps, the latch resolves, and both ratios
are 1.00 (startup, tt, schematic).

### 2.7 Lone comparator offset read at its start-up

The first offset run over eight seeds gave a comparator offset of 3.4 mV
sigma, twice the spread of the converter's own mid-scale offset. Two seeds read
5.98 mV, the start of the ramp. The first decisions of the lone comparator
come while its bias is still starting, and one of them was a 1, which the
readout took as the trip point. The ramp is now held until 1 us and the
readout leaves out what comes before, so the same seeds give 1.21 mV sigma
(offset, tt, 8 seeds, schematic).

### 2.8 First conversion after a trim preload at ss_cold

With the trim preloaded, the first conversion after reset read code 146 for
-0.7 V (code 64) at ss_cold, while every later one was exact (dc_levels,
ss_cold, schematic). The controller held track high in reset, so from
power-up the bootstrap capacitors, which charge only while their switch is
off, stayed empty, and the main switches saw a gate-source voltage of 0.49 V.
After the first trial the top plates stood 76 mV short of the value that the
later conversions give for that input. The top-plate switch, held on by
top_rst in reset, had the same empty capacitor, and the first test-port
reading in reset at ss_cold (state A) was -82 mV where the same reading after
calibration is near zero. The controller now holds track and top_rst low in
reset and raises both on the first clock edge after a trim preload, so the
first track phase starts with charged capacitors, and every level converts
exactly (dc_levels, ss_cold, schematic). The test-port sequence of the
calibrate bench starts with test_top low for 0.1 us, and its first reading at
ss_cold is now -6 uV (calibrate, ss_cold, schematic).

### 2.9 DC levels on code transitions

The first dc_levels run found codes for 8 of its 9 levels. Each level was held
for 2 us, the last sample fell 0.29 us into the last level, inside the 0.3 us
settling window, and the next one fell after the run. The levels also lay on
multiples of 0.1 V, which are code transitions, so each read -1 or 0 LSB by
chance. Each level is now held 1 us with its sample 0.5 us in, and applied half
an LSB higher, in the middle of a code. Every level then reads 0 LSB at tt,
ss_cold and ff_hot (dc_levels, schematic).

### 2.10 Gate-generator stress at ff_hot

The sample bench read 1.337 V across a gate-generator device at ff_hot,
against the row's 1.32 V (sample, ff_hot, schematic), and 1.341 V and
1.343 V at the crossings ss_cold_1v32 and ff_hot_wcs. With the capacitor
charged to the supply every bootstrap device sat across the full supply, so
any edge that coupled in took it past the limit: the kick into the gate line,
the input step onto the capacitor's plate, the Miller dip of the driving
inverters, and the recharge that pushed pass_gate above vdd. Three attempts
that trimmed single edges did not meet the row (sample, schematic,
ff_hot / tt / ss_cold).

1. Local rails 30 mV inside vdd and ground (boost_high and boost_low from a
   bleed string), the main gate lines resting at vrefn, the top-plate gate
   at boost_low, and the kick pulling pass_gate to vrefn and held until the
   input gate opens: 1.345 / 1.201 / 1.105 V. pass_gate lagged the rising
   plate while the kick was still on, so the kick must end no later than the
   input gate opens.
2. The clamp as a turn-on pulse to vrefn, with no clamp to ground while off:
   1.455 V at ff_hot, and the bench's measures failed at tt and ss_cold. The
   plate lost its hold at turn-off and pass_gate fell to -135 mV.
3. The clamp restored, with a lift pulse that raises the plate to vrefn before
   the kick ends: 1.348 / 1.229 / 1.112 V. In the top-plate generator the lift
   window closed before it opened, because its delay chain is four fast
   inverters and reset_off is heavily loaded.

A further variant, whose top-plate lift came from a light inverter with two
slow delay stages on top of the third attempt, read 1.309 / 1.189 / 1.096 V,
but it moved the off level of every main switch to vrefn and grew the vcm
swing at track start for a cause not found, so it was not taken.

4. The cause itself was then removed. The boost capacitors, the pull-up of
   pass_gate and the gate of the cascode now sit on boost_rail, a 3 pF
   reservoir filled from vrefp, so the capacitor holds about 1 V at every
   supply and the headroom no longer shrinks as vdd rises. The sample bench
   measures the boosted nodes against boost_rail, to which the moved devices
   now connect, instead of against the supply. Every sample row is met
   (sample, schematic), as Table 2.10.1 shows.

Table 2.10.1 gives the sample rows of the fourth attempt.

| Corner | Stress (V) | Gate drive (V) | Tracking (mV) | Top reset (mV) | Order (ns) | Rail mean (V) |
|---|---|---|---|---|---|---|
| tt           | 1.085 | 0.923 | 0.0076 | 0.053 | 0.78 | 0.991 |
| ss_cold      | 1.069 | 0.941 | 0.0051 | 0.041 | 1.14 | 0.991 |
| ff_hot       | 1.064 | 0.918 | 0.0229 | 0.057 | 0.64 | 0.989 |
| ss_cold_1v32 | 1.151 | 0.937 | 0.0082 | 0.048 | 0.70 | 0.991 |
| ff_hot_wcs   | 1.082 | 0.927 | 0.0231 | 0.064 | 0.65 | 0.989 |

vrefp carries the DAC, so it must not deliver the recharge packet of the
boost capacitors at the start of cycle 2. The reservoir delivers it and sags
about 30 mV, and vrefp refills the reservoir through a long PMOS, xrail_fill,
with a time constant near 0.3 us. In one conversion at tt the fill device
carried 184 fC with a peak of 0.80 uA and the top-up switch xrail_load, which
conducts while top_rst is high, carried 15 fC (sample, tt, schematic, a copy
of the deck with the device currents saved). So most of the charge still
comes from vrefp during the bit cycles, but as a smooth current, a sixth of
the vcm generator's steady draw from the same reference. The fill cannot be
made slower, because it must charge the reservoir between power-up and the
first top_rst of calibration, and no port of the block marks the reset.

The converter was run with the new rail from power-up, where xrail_fill
alone charges the reservoir before calibration. dc_levels read a worst error
of 0 LSB and a mid-scale offset of 0 LSB at tt, the over-range bench read no
wrong code and recovered within 1 LSB at ss_cold and ff_hot, and the
midscale bench read code 512 in both conversions after calibration at tt
and ss_cold (the CDAC extracted, the other blocks from their schematics).

The rail cannot sit much lower. With an ideal rail at ss_cold the top-plate
reset, whose switch passes vcm, read 0.081 mV at 0.95 V and 0.33 mV at 0.9 V
against its 0.2 mV, while the bottom-plate tracking stayed under 0.005 mV
(sample, ss_cold, schematic with a probe source on the rail). A divider of
rhigh from vdd at 0.95 vdd met the rows as well (1.267 V at ff_hot), but
rhigh is outside the device set of the design, and rsil for the same
current would need about 290 000 squares.

### 2.11 Offset spread with the extracted CDAC

With the extracted CDAC in the deck, the offset bench read 2.81 mV sigma for
the lone comparator and 1.73 LSB sigma for the converter's mid-scale offset
over its 8 seeds (offset, tt, extracted, CI run), against 1.21 mV and
1.40 LSB for the same seeds with the schematic CDAC (offset, tt, schematic).
This was first read as an effect of the deck on the comparator. It is not
one. ngspice draws mismatch per instance in deck order, so once the extracted
netlist stood earlier in the deck every later device received other draws,
and the two figures are two 8-draw estimates of one distribution. An 8-draw
estimate falls between about 0.5 and 1.5 times the true sigma at 95 %
confidence. The lone comparator now has its own deck (section 2.14), and over
32 seeds it gave 1.81 mV at tt before the latch change of section 2.15
(offset_comparator, tt, schematic).

### 2.12 Bias branches of the comparator

The beta multiplier carried 2.9 and 5.8 uA in its two branches for a
35.6 uA tail, and with its start-up leg took about 10 uW through every cycle.
Its branches are now scaled to 0.92 and 1.70 uA with the tail unchanged,
because the tail sets the noise. xmb1 to xmb4 are 2.5 um wide per finger
and xrb is 23 kOhm (about 3 300 squares of rsil). The first cut kept xmt's
4 um fingers against a single 2.4 um finger of xmb1, and the tail came out
at 46 times xmb1 instead of 40, 48.9 uA at tt, because the narrow reference
finger sat at a different threshold. xmt is now 38 fingers of 2.5 um, the
same finger as xmb1, and reads 38.3 times xmb1 (startup, tt, schematic, a
copy of the deck with the device currents saved).

Table 2.12.1 gives the comparator's bias current with the latch in reset
(startup, bias_ua) and its noise (noise, vn_rms_mv) before and after the
change, on the schematic.

| Corner | Bias before (uA) | Bias after (uA) | Noise before (mV) | Noise after (mV) |
|---|---|---|---|---|
| tt      | 44.9 | 38.2 | 0.170 | 0.171 |
| ss_cold | 29.3 | 24.2 | 0.169 | 0.172 |
| ff_hot  | 64.8 | 56.5 | 0.180 | 0.180 |

The converter's power at tt fell from 56.9 to 49.9 uW (power, tt, the CDAC
extracted, the other blocks from their schematics, both runs with the boost
rail of section 2.10). The rest of the way to 45 uW lies in the tail, which
runs 11 of 14 cycles and is kept for the noise.

### 2.13 First decision after the preamplifier enable

The first_decision bench raises pre_en and cmp_en together while both
inputs rest at vcm, applies 0.3 mV half a cycle before the latch fires, and
alternates the sign over eight frames. With the deck's default reltol of
1e-3 the run stopped with a time step too small while the latch resolved
the fifth decision at tt, and the deck now sets reltol to 1e-4. bias_n dips
16 to 25 mV at the enable edge, and every decision is right at tt, ss_cold
and ff_hot with xmsw and xcdec as drawn, before and after the bias trim of
section 2.12, and after it also at the four corner crossings
(first_decision, schematic). The converter raises pre_en a
whole cycle ahead of the first decision, so the bench is the harder case.
The midscale bench calibrates from reset and then converts a DC input half
an LSB above mid-scale, and both conversions after calibration read code 512
(midscale, tt and ss_cold, the CDAC extracted, the other blocks from their
schematics). The run takes about 180 s of CPU at tt, most of it calibration.

### 2.14 Lone comparator offset on its own deck

The offset_comparator deck holds one comparator loaded as in the core (1.3 pF
per input through 1 kOhm, clock buffer, output buffer) with pre_en and
cmp_en high. It starts from its operating point with clk high, so the latch
starts in reset. A differential ramp rises and then falls, and comp is read
half a period after each decision. The offset is minus the mean of the rising
and falling trip points and the hysteresis is the rising trip point less the
falling one. A single ramp over plus and minus 7 mV at 0.1 mV a decision takes
about 280 decisions, near 35 s of CPU, so the deck runs three ramps, each
centred where the count of high decisions of the one before places the trip
point: plus and minus 9 mV at 3 mV a decision, 2 mV at 0.5 mV and 0.6 mV at
0.1 mV. Only the last is measured. The mismatch draws stay the same across
the three runs of one seed.

The step is held under 20 ps from 0.2 to 1.5 ns after each falling edge of
clk by zero-amplitude pulses that place a breakpoint every 36 ps. Three
attempts failed first.

- A zero pwl source repeated with r= placed its breakpoints in its first
  period only, and steps of up to 230 ps crossed later decisions.
- Breakpoints every 20 ps held the step but took about 320 points a decision,
  because ngspice cuts the step to a tenth of the spacing at each breakpoint.
  At 36 ps spacing the step stays under 20 ps with about 4 points per
  breakpoint.
- A first ramp without the held step stopped with a time step too small at a
  decision at seed 28 (offset_comparator, tt). Every ramp now holds it.

The run takes 7.4 s of CPU, so the row's 96 runs take about 12 CPU-minutes
(offset_comparator at tt, ss_cold and ff_hot, 32 seeds each), over the
8 minutes aimed at. The hysteresis reads 0 to 0.1 mV at every corner, within
one step of the ramp.

### 2.15 Offset terms and the latch

`make offset-terms` runs the lone comparator at tt over 16 seeds with one
device group mismatched and every other device given mm_ok=0. The table
below gives the sigma of each group before and after the latch change, from
the same seeds (make offset-terms, tt, schematic). The tail and bias devices
move both sides alike, and their offset stays within one 0.1 mV step.

| Group | Devices | Before (mV) | After (mV) |
|---|---|---|---|
| all | every device | 1.821 | 1.480 |
| input pair | xmi1, xmi2 | 1.338 | 1.338 |
| preamplifier loads | xrl1, xrl2 | 0.073 | 0.072 |
| tail and bias | xmt, xmsw, beta multiplier, start-up | 0.000 | 0.000 |
| latch input pair | xma3, xma4 | 0.733 | 0.560 |
| latch cross-coupled NMOS | xma5, xma6 | 1.091 | 0.526 |
| latch cross-coupled PMOS | xma7, xma8 | 0.600 | 0.649 |
| latch clock, tail and reset | xma2, xme, xmc, xmr | 0.146 | 0.070 |
| SR latch and its inverters | xmo, xmq | 0.217 | 0.122 |

Before the change the latch's cross-coupled pairs together (1.34 mV, one run
of the same seeds) weighed as much as the input pair of the preamplifier,
whose devices have 24 um2 each against 1 um2 for the NMOS pair, because the
preamplifier's gain of 4.7 (noise, tt) leaves the latch a large weight. The
first attempt doubled the lengths of the cross-coupled pairs. The latch then
took about 2 ns to decide a small input, beyond the held window, and seed 30
stopped with a time step too small (offset_comparator, tt). The pairs are now
four times wider at their old lengths (8u/0.5u NMOS, 4u/0.2u PMOS), the latch
input pair and tail switch twice as wide (12u/1u, 4u/0.13u), and a small input
is decided within 1.1 ns, as before. The NMOS term halved as its area grew
four times, while the PMOS term did not fall within what 16 seeds resolve, and
the input pair of the preamplifier now dominates. Doubling the cross-coupled
pairs once more gave 1.46 mV against 1.49 mV (offset_comparator, tt, 32 seeds)
and was not taken.

The comparator offset sigma over 32 seeds fell from 1.81 to 1.49 mV at tt
(offset_comparator, tt, schematic, same seeds), and is 1.56 mV at ss_cold
and at ff_hot. The noise fell from 0.170 to 0.148 mV (noise, tt), and is
0.148 and 0.155 mV at ss_cold and ff_hot. The comparator bench's supply
power with the clock running rose from 57.8 to 60.5 uW (comparator, tt), so
the latch's switching rose from 3.9 to 6.7 uW, above the 5 uW of its budget
line. comparator_decisions and the start-up rows hold at every corner.

These before and after figures predate the bias trim of section 2.12. On
the merged comparator the PMOS pair was then lengthened to 4u/0.4u, which
weakens it in the regeneration, and the offset at tt fell from 1.52 to
1.45 mV on the same 32 seeds, with 0.4 uW more switching (offset_comparator
and comparator, tt). A length of 0.8 um gave 1.47 mV. Doubling the latch
input pair to 24u/1u as well gave 1.40 mV and 0.130 mV of noise, but took
the latch's switching to 9.8 uW, and was not taken.

The table below gives the final comparator over 32 seeds at each corner
(offset_comparator, noise and comparator, schematic). Its latch switching is
the comparator bench's clocked supply power less its idle power.

| Corner | Offset sigma (mV) | 95 % bounds (mV) | Hysteresis (mV) | Noise (mV) | Latch switching (uW) |
|---|---|---|---|---|---|
| tt | 1.45 | 1.16 to 1.93 | 0 to 0.1 | 0.148 | 7.0 |
| ss_cold | 1.56 | 1.25 to 2.07 | 0 to 0.1 | 0.149 | 5.6 |
| ff_hot | 1.43 | 1.15 to 1.90 | 0 to 0.1 | 0.154 | 8.0 |

After the first change the latch's part of the offset lay between 0.63 mV
(the whole less the input pair, in quadrature) and 1.0 mV (its group terms
summed in quadrature), against the 0.7 mV that section 6 of the architecture
allows, and 16 seeds do not settle which. The input pair of the
preamplifier, outside the latch, is the largest single term.

### 2.16 Plate of the top-plate generator below ground

The top-plate generators of the sampling halves drive their capacitor's
bottom plate from an inverter between vcm and ground, and the first version
lifted it when lift_b, an inverter with a weak NMOS, had ramped down. The
plate was released while lift_b passed between the NMOS and PMOS thresholds,
during the kick that charges the gate line, and fell to -0.09 V at tt and
-0.22 V at ss_cold. pass_gate followed it, and the stress read 1.219 V at
ss_cold (sample, ss_cold, schematic). lift_b is now a NAND of top_rst and
top_rst delayed by one slow stage, so the plate is held through the kick and
lifted by a sharp edge, and the stress reads 1.083 V (sample, ss_cold,
schematic).

### 2.17 Settled values read on the release edge

The halves release the top plates within a gate delay of top_rst falling,
where the single sampling block waited four stages. The sample bench read
the bottom plates and the top plates at the crossing of top_rst, by then
inside the release and the fall of track, and read 0.258 mV of tracking
error and 0.164 mV of top-plate error (sample, tt, schematic), both
transients of the edge. Both are now read 1 ns before top_rst falls, where
they read 0.006 mV and 0.037 mV (sample, tt, schematic).

### 2.18 Drivers on before the main switches were off

The first enable of the driver halves rose through a 0.3/2 um PMOS, and the
enables passed 0.3 V 0.61 ns before the last main gate fell below 0.3 V
(sample, tt, schematic). The PMOS is now 0.15/2.5 um in the MSB half and
0.2/2.5 um in the LSB half, and the enables follow the main gates by 0.82,
1.07 and 0.60 ns at tt, ss_cold and ff_hot (sample, schematic).

### 2.19 Held parked plate at the standby entry

At the standby entry the parked plates move to their references with the
rising track. When bit 9 falls to vrefn beside a bit 8 already there, x
falls about 0.4 V within 0.3 ns and pulls bit 8 below ground through its
8 Cu, faster than its driver holds it. The parked switch of bit 8, its gate
held at 0 V, then carried 15 nA for about 0.2 ns at ff_hot (sample, ff_hot,
schematic, a copy of the deck whose full conversion ends on code 767). The
bit 8 driver is now as wide as the bit 9 driver, and the same case reads
1.06 nA. The sample bench now enters standby from code 767.

### 2.20 Top plates beyond the rating in the first trials

With the driver halves in the sample bench, the top plates swing as they do
in a conversion. In the first trials of a full-scale input the N-side LSB
array steps 0.8 V from the input to vrefp, and y_n rises to about 1.36 V,
which the off y reset NMOS (gate at 0 V) sees from drain to gate. The bench
reads 1.355, 1.352 and 1.359 V at tt, ss_cold and ff_hot (sample,
reset_gate_drain_v, schematic), against the 1.32 V rating. The swing is set
by the arrays, the references and the code, not by the sampling halves, and
it was not seen before because the single sampling block's bench held its
plates with drivers that never switched. The gate-generator stress row now
covers the generators and the reset gate against vcm, and reset_gate_drain_v
is printed beside it. Section 2.26 gives the fix.

### 2.21 Transistor count of the halves

The eight halves held 372 MOS, against 262 in the single sampling block and
its two drivers and against the 360 aimed at, before the floating reset
gates of section 2.26 added 15 MOS to each sampling half. The table below gives the
count of each half, which is instantiated once per side.

| Half | Switches and bit drivers | Gate generators | Timing and enables | Park | Other | MOS |
|---|---|---|---|---|---|---|
| tapir_sample_msb | 5 switches, 2 reset | 10, 10, 7 | 16 track, 10 top_rst | 13 | rail 1, vcm 2 | 76 |
| tapir_sample_lsb | 6 switches, 2 reset | 10, 7 | 16 track, 10 top_rst | | rail 1 | 52 |
| tapir_driver_msb | 20 | | 4 | 6 | | 30 |
| tapir_driver_lsb | 24 | | 4 | | | 28 |

Five gate generators a side take 88 MOS where three took 30, and each
sampling half needs its own timing from track and from top_rst, because the
halves are 150 um apart and share no port. The top-plate generator passes
the constant vcm, so an inverter between vcm and ground drives its plate and
it holds 7 MOS. Each half's track chain has four stages, three of them
long-channel, where the single block's had fourteen. The sharp lift of
section 2.16 costs 2 MOS a half over the weak inverter it replaced.

Device evaluation sets the run time of the whole circuit. With `rusage all`
the calibrate bench's nominal run at tt took 53 614 iterations and 12 346
accepted time points, against 55 914 and 12 749 with the single block, and 157
s of device load against 132 s, so the time grows with the device count alone
(calibrate, tt, 380 MOS in the halves). At 372 MOS the run took 267 s of CPU
against 218 s for the single block, both run side by side on the same loaded
machine (calibrate, tt, `time` around signoff sim). The trim code is 32 in
both, and the step error +0.186 against +0.183 LSB (calibrate, tt, CDAC
extracted).

### 2.22 Preamplifier tail sized to the gain and the settling

The tail drew 36 uA in 11 of 14 cycles for a noise of 0.148 to 0.154 mV,
well below the 0.25 mV that the SNDR budget binds (architecture, section 6),
so it was cut toward 0.2 mV at the worst corner. Cutting the tail at the
same loads and input pair did raise the noise, but only because the gain
fell (24 of 38 fingers gave a gain of 3.60 and 0.179 mV, noise, tt). At a
held gain the noise does not follow the tail. The preamplifier's output
noise is close to 2kT/C (1 + gamma A) / A^2, with about 143 fF on each
output, 42 fF of it the rsil's own capacitance (an .ac run with ideal
resistors in their place). With a weak-inversion pair, 24 fingers at 20 kOhm
read 0.131 mV and 17 fingers at 28 kOhm read 0.117 mV (noise, tt). A tail
sized to 0.2 mV at the worst corner takes the gain with it, and the gain
divides the latch offset. Ten fingers at the final loads read 0.197 mV at
ss_cold with a gain of 2.34, and the offset sigma rose to 2.26 mV
(offset_comparator, ss_cold, 31 of 32 seeds), far above the 1.6 mV that the
calibration yield allows.

The tail is therefore set by two other limits. The gain must stay at its
former value or above at every corner (4.62, 3.94 and 5.02 at tt, ss_cold
and ff_hot), and ss_cold binds. The loads' time constant sets how soon the
preamplifier recovers from a full-scale step. This was measured on the
comparator bench with the input change moved later in 0.5 ns steps, as the
shortest time from the input change to the latch firing that still gives no
wrong decision. The former comparator needed 16.7, 17.0 and 15.9 ns. With
13 fingers and 36 kOhm loads the decisions after a full-scale step came out
wrong in the normal bench (10 wrong at tt). In the converter the top plates
settle to 0.25 LSB within 7.5 ns of every trial edge after the first (power,
tt, CDAC extracted, x_p and x_n saved), so about 28 ns of the 35.7 ns half
period are left to the comparator.

The input pair is now 40u/0.8u in 4 um fingers. It runs in weak inversion,
where gm/Id is near 20 per volt against 13 for the former 16u/1.5u, and its
32 um2 keep the pair's offset below the former 24 um2 (section 2.24). Its
input capacitance is 122 fF against 112 fF (.ac at 1 MHz, tt). The loads
are 23 kOhm (b=45) and the full tail is 20 fingers of xmb1, 19.9 uA at tt.
The standby tail is 6 fingers, 6.2 uA, the fewest that meet 0.3 mV at
ss_cold (5 fingers read 0.333 mV, 7 read 0.256 mV). The mirrors use 5 um
fingers (section 2.23). The start-up pull-up xms1 is 60 um long in place of
20 um and holds 0.18 uA in place of 0.54 uA. The beta multiplier's branches
(0.88 and 1.62 uA) were kept. It runs near weak inversion, where its current
goes as 1/R, so halving it would take about 46 kOhm of rsil, 1 200 um2 more.
Doubling xmb1 and xmb2 changed its current by under 0.1 %. The devices
added for the standby tail come last in the cell, so every other device
keeps its mismatch draw on a given seed (two seeds gave the same offsets,
1.50 and -0.25 mV, before and after the new devices were added).

Table 2.16.1 compares the comparator before and after, on the schematic.
The gain and the bias current with the latch in reset come from the noise
bench, the power over whole 14-cycle frames with the enables as in a
conversion from the comparator bench, and the settling time as above.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| noise, full tail (mV) | 0.148 | 0.122 | 0.149 | 0.127 | 0.154 | 0.126 |
| noise, standby tail (mV) | | 0.251 | | 0.288 | | 0.235 |
| gain, full tail | 4.62 | 5.04 | 3.94 | 4.06 | 5.02 | 5.65 |
| gain, standby tail | | 2.02 | | 1.50 | | 2.52 |
| bias and full tail (uA) | 38.2 | 22.6 | 24.2 | 14.2 | 56.5 | 34.0 |
| bias and standby tail (uA) | | 8.9 | | 5.7 | | 13.1 |
| comparator power, full mode (uW) | 43.3 | 28.4 | | 17.0 | | 44.5 |
| comparator power, standby (uW) | | 12.6 | | 7.9 | | 19.4 |
| offset sigma, 32 seeds (mV) | 1.45 | 1.32 | 1.56 | 1.48 | 1.43 | 1.29 |
| full-scale settling (ns) | 16.7 | 20.2 | 17.0 | 20.2 | 15.9 | 19.4 |

The hysteresis stays at 0 to 0.1 mV at every corner, within one step of the
ramp. comparator_decisions and comparator_first_decision give no wrong
decision at either tail setting at any corner, bias_n dips 18.6, 14.7 and
22.3 mV at the enable edge (first_decision), and the start-up rows read 1.00
(startup). The converter draws 37.0 uW in place of 52.0 uW (power, tt, CDAC
extracted). dc_levels and midscale_code read 0 LSB at ss_cold, where the
settling is longest (dc_levels, CDAC extracted). The model reads 59.37 dB
against 59.27 dB, with the offset at the top plates at 1.29 mV over its 32
seeds (upper bound 1.72 mV), and no calibration of 100 000 outside 0.5 LSB
at the bound, the worst at 0.407 LSB (model, tt). In standby the comparator
draws 15.8 uW less than in the full mode at tt (comparator bench), so the
analog standby power should come to about 0.57 of the full mode's before the
parked bits save their switching. That ratio waits for a power run in
standby. Because the standby gain is lower, the latch's share of the offset
referred to the input is larger in standby, and the converter's mid-scale
offset differs between the modes.

### 2.23 Standby tail and the planted tail fault

The first standby tail kept 18 of the 38 fingers on whenever pre_en was high
and added the other 20 through a switch that pre_low opened. With the sizes
of section 2.22 the planted fault, a slipped decimal point in the width of
the added fingers, left 7 uA of tail and a noise of 0.20 to 0.26 mV, so the
noise row would not have caught it (noise, every corner). The two tails are
now exclusive. xmt carries the full tail and xmts the standby tail, each
switched at its drain by full_en or pre_low before xmsw.

With 2.5 um fingers a slip from w=50u to w=5u read 0.605, 1.39 and
0.388 mV at tt, ss_cold and ff_hot. The 0.25 um fingers kept 15 % of their
current at ff_hot, where the narrow-width threshold shift is largest. The
reference xmb1, xmb2 and both tails now use 5 um fingers, which leaves the
bias current unchanged, and the fault (w=100u to w=10u) reads 0.926, 1.88
and 0.586 mV (noise, fault patch applied to a copy).

### 2.24 Offset at ss_cold with a short input pair

The first weak-inversion pair was 40u/0.6u, keeping the former 24 um2, with
20 fingers and 22 kOhm loads. Its offset sigma read 1.49, 1.67 and 1.46 mV
at tt, ss_cold and ff_hot (offset_comparator, 32 seeds), above 1.6 mV at
ss_cold. With only the input pair mismatched it read 1.23 mV against
1.26 mV before, but the latch's cross-coupled NMOS rose from 0.81 to
1.03 mV (offset_comparator, ss_cold, one group mismatched). The loads now
drop 0.22 V in place of 0.36 V, so the latch sees its inputs 0.14 V higher,
and it regenerates sooner after less gain from its input pair. The pair is
now 40u/0.8u (32 um2), and the whole comparator reads 1.48 mV at ss_cold.

### 2.25 Noise and decision figures of a setting that never ran

The first deck that ran the noise bench at both tail settings read its
constants from vectors of an earlier plot, which ngspice no longer finds
after the next analysis. The loop that replaced it defined its counter after
the first analysis, and the deck printed vn_rms_mv = 0 and
vn_standby_mv = 1, the initial values of its result vector, beside an error
in the log. Every per-setting figure of the noise, comparator and
first_decision benches now starts at a value that fails (negative, or 100
wrong decisions), so a setting that does not run cannot pass. The noise
bench first read the supply current at an operating point, which at ff_hot
left the SR latch at its metastable point and read 62.9 uA. It is now read
from the transient 1 ns before the first clock edge, with comp held by .ic.

### 2.26 Floating gates on the top-plate reset switches

The off reset switches of section 2.20 see the plate swing from about
-0.15 V to 1.37 V, and a static off level that sits nearer the plate lets
the switch conduct at the other end of the swing. A lone sg13_lv NMOS of
2 um with its gate at 0 V already leaks about 7 nA at tt and 200 nA at
ff_hot from a plate at -0.16 V. hv devices are outside the kit's device set
of the specification. Three attempts came before the fix.

1. The PMOS reset switch was dropped, so only the NMOS (gate at 0 V) faced
   the plate. reset_gate_drain_v rose to 1.398 V at tt, and at ss_cold the
   tracking error read 0.286 mV against 0.2 mV, because the NMOS alone does
   not carry vcm there. With a 4 um NMOS and an 8 um boost capacitor the
   tracking held, but the stress read 1.40 V, vcm swung 227 mV and shifted
   19 mV at ss_cold (sample, schematic halves).
2. The NMOS gate was left to float once discharged: the cascode that sinks
   gate_top takes a new gate, hold, which falls some ns after top_rst, and a
   1.4 um cap_cmim from the plate to gate_top makes the gate follow the
   plate. The first hold fell before gate_top had reached ground, left it at
   0.9 V, dragged vcm, and moved the parked plates 0.18 to 0.25 mV at
   ss_cold. A long-channel stage (xslow) now sets the delay. The NMOS then
   stayed below 1.05 V, but the PMOS, its gate still at the supply, read
   1.35 and 1.47 V (sample, tt and ff_hot, schematic halves).
3. The PMOS gate was given the same treatment with its own node rp_gate,
   pulled low in reset, lifted when top_rst falls and left floating when
   hold falls, with a 2.2 um cap_cmim from the plate. With the pull-up and
   its NAND on vdd, rp_gate was kicked 30 to 50 mV below ground in reset,
   and sample_device_stress read 1.348 to 1.366 V at ff_hot.

The fix puts every device on rp_gate on the boost rail: the pull-up PMOS
(source and body), the NAND that drives it, and the gate of the cascode
NMOS that keeps the pull-down below vdd. The hold inverter is on the boost
rail too, so the cascode under gate_top sees no more than the rail. Each
half gains 15 MOS and two cap_cmim (1.4 um and 2.2 um), so the eight halves
hold 432 MOS. The sample bench reads the figures below (sample, schematic
halves), and dc_levels and power at tt hold their rows with it (dc_levels,
power, tt, schematic halves, CDAC extracted).

| Corner | reset_gate_drain_v | stress_max_v | track_error_mv | top_settle_mv | park_plate_mv |
|---|---|---|---|---|---|
| tt | 1.136 | 1.202 | 0.0065 | 0.028 | 0.025 |
| ss_cold | 1.137 | 1.238 | 0.0147 | 0.089 | 0.035 |
| ff_hot | 1.133 | 1.152 | 0.0044 | 0.015 | 0.060 |

The stress bench now also reads gate_top against hold and rp_gate against
the boost rail, the pull-up's gate, the cascode's source and vcm. The trim
switches of the CDAC face the same swing through their deselected plates,
which float with y, and no row measures them yet (section 10 of the
datasheet).

### 2.27 Floating reset gates at ff_hot

With the floating gates of section 2.26 the model bench stopped at ff_hot
("no bridge within 30 % sets the raw error to -3 LSB") and the agreement
bench read 11.4 LSB there (whole CI run of that design). The model took the
load of the sampling halves on y from an .ac run at the operating point,
where a floating gate sits wherever leakage puts it, and at ff_hot the
PMOS reset gate of y sat low enough to join y to vcm, so y read 510 fF of
load against 4.7 and 8.3 fF at tt and ss_cold. The load run now releases
the top plates with one top_rst pulse in a transient, steps each plate by
10 mV and reads its source's charge less the leakage over the same span
before the step. y then reads 4.0 fF at ff_hot.

The agreement bench still read 0.262 LSB at ff_hot against 0.25 (agreement,
ff_hot, schematic halves), where the design before the floating gates read
0.068 LSB on the same bench. At trim code 0 the test port drives y_p to
1.28 V and y_n to -0.09 V for 30 ns. The PMOS reset gate of y_p follows
only about a fifth of the plate's rise (0.98 to 1.11 V), and the rail-tied
pull-up leaks it back towards the 1.0 V rail once it is above it, so the
PMOS sees -0.17 V to -0.28 V from gate to plate and y_p fell 2.8 mV in
10 ns. Three changes were tried, each at ff_hot on the agreement bench:

| Change | Agreement at ff_hot |
|---|---|
| pass PMOS of the top generator 2u/0.26u against its leak into the NMOS gate | 0.267 LSB |
| floating capacitors 2.4 um and 3.6 um, so the gates follow more of the plate | 0.342 LSB |
| reset NMOS 3u/0.25u, reset PMOS 6u/0.25u, pull-up and cascode 0.3 um long | 0.150 LSB |

The larger capacitors raised the small-signal load on y to 7.3 fF and made
the pull-backs worse. The longer devices put the leak out of reach, but the
heavier NMOS gate left the boosted N-side y gate at 0.66 V, under half the
supply, at the last release of the sample bench at ff_hot, so its order
measure found no crossing. The design keeps the reset NMOS at 2u/0.13u and
takes the rest: the PMOS reset switches 6u/0.25u, the rail pull-up of
their gates and the top generator's cascode 0.3 um long. Agreement then
reads 0.068, 0.043 and 0.131 LSB at tt, ss_cold and ff_hot, and every row
of the sample bench holds at every corner (sample, schematic halves with
the extracted drivers). The drawn halves took the same sizes, and with
every half extracted agreement reads 0.139 LSB at ff_hot and the sample
bench meets every row at every corner (agreement and sample, single runs).

## 3 Drawn CDAC

### 3.1 Narrow switch devices from the kit's generator

The kit's fet generator, with its default contacts and Via1 on source and
drain, gave Metal2 and Via1 spacing errors for widths up to 0.5 um and Metal1
spacing errors at 0.3 um. The trim switches are now generated with `viasrc 0
viadrn 0`, and their source and drain leave on Metal1 and step up to Metal2
0.35 um past the diffusion. Every device keeps the width of the schematic.

### 3.2 Edge units of a TopMetal1 top-plate sheet

The first cut joined the top plates of an array with one TopMetal1 sheet. The
sheet had to stop 3.0 um from the centre of every unit that faces a dummy, to
keep its space to the dummy's TopMetal1, so the edge units lost 0.10 to 0.15 fF
per side that faces a dummy. That gave -0.28 LSB on bit 8 and +0.20 LSB on bit
6, larger than the mismatch sigma of 0.18 LSB. Each unit now has a TopVia2 to
one TopMetal2 strip per column, and only its own strip runs over the gaps
beside it, which leaves -0.12 LSB on bit 9 and +0.07 LSB on bit 6 (cdac_trim,
tt, extracted). TopMetal2 also carries the top-plate links and ports across
the vss ring of dummy plates, because a TopMetal1 crossing does not fit in the
2 um gap between MIM plates with the space that rule MIM.e needs.

### 3.3 Magic's own deck against the kit's

Magic's DRC deck reports 499 MIM.e items where the dummy plates' TopMetal1 meets
the generator's contact, and the first cut also showed Slt.c on TopMetal1. The
kit's KLayout decks, which are the sign-off decks, find nothing there, so the
Magic items are not acted upon.

### 3.4 Schematic without its wire loads

Once the estimated wire loads left the schematic cell for LVS, the schematic
alone gives E(16) = -1.34 LSB and a best code of 20 (cdac_trim, tt,
schematic), against -0.08 LSB with the loads. Only the extracted cell stands
for the drawn CDAC, and every bench now simulates it.

### 3.5 vcm of the trim bench

The cdac_trim bench first fed vcm through the generator's own impedance. The
selected trim plates then followed y through vcm, which understated their
capacitance and moved E(16) from -0.083 to -0.149 LSB and E(31) from 3.556 to
3.380 LSB (schematic with wire loads, tt). In the converter the other side's
CDAC draws the opposite charge from the shared vcm, so the bench, which
simulates one side, holds vcm through 10 ohm.

### 3.6 Uneven trim steps

The first drawn cell gave trim steps from 0.13 to 0.63 LSB, with 0.63 LSB at
the carry from code 7 to 8 and 0.46 LSB from 15 to 16 (cdac_trim, tt,
extracted). A truncating search can leave a whole step, so a part whose zero
crossing fell in such a step would end outside 0.5 LSB. A deselected trim
plate floats, so its bit weighs C_k^2 / (C_k + Cp_k), where Cp_k is everything
on the plate's net but y. The switch wiring put the same 4.8 fF on every bit,
and the trim lines ran on Metal4 at 0.5 um space under plates of other bits,
so the small bits lost a far larger share of their weight and each bit's
weight followed the state of the others (23.8 fF from t3 to t4). Each
transmission gate's drain now rises through a via stack to its own Metal4
line, one vcm riser serves the row, the lines under the array run on Metal3
1.6 um apart, the bus pitch is 1.0 um, and bit 0's switch sits below its
unit. The parasitic beside y fell from 12.5 to 6.3 fF on t0 and from 56.4 to
41.0 fF on t4, t3 to t4 fell to 12.7 fF, and every step now lies between 0.17
and 0.45 LSB at tt, ss_cold and ff_hot (cdac_trim, extracted). Turning the
coupling between trim nets into coupling to vss alone, tried first in a
capacitance model of the extracted nets, made the 15 to 16 step worse
(0.69 LSB), because the small bits then carry an even larger share of
parasitic. What counts is a parasitic in proportion to each bit.

### 3.7 Via landing under the minimum area

The first via stack of the switch drains landed on 0.3 um x 0.3 um of Metal2,
under the 0.144 um2 minimum area of rule M2.d, and DRC flagged ten of them. The
landing is now 0.3 um x 0.5 um, extended away from the device.

### 3.8 Bridge size from the extracted cell

The schematic bridge of 5.7 um gave E(16) = +0.596 LSB on the first drawn
cell and +0.328 LSB after the trim wiring was redrawn (cdac_trim, tt,
extracted), inside the 1 LSB that forces a resize. The controller's search
keeps the last code whose E is below zero, so with E(16) just above zero a
nominal part lands on code 15 and keeps nearly a whole step. The bridge was
then made 5.75 um in the schematic and the layout, which put E(16) at
-0.203 LSB and E(17) at +0.047 LSB (cdac_trim, tt, extracted), half a step
either side of zero, and the corners moved E(16) by about -0.15 LSB
(ss_cold) and +0.18 LSB (ff_hot). The boundary ramp agreed: at 5.73 um
calibration kept code 15 and the ramp read -0.375 LSB, at 5.75 um it kept
code 16 and read -0.188 LSB (make boundary-ramp, tt, extracted). The sixth
trim bit moved the bridge again (3.11).

### 3.9 Switch riser beside a free column

The first row of six trim switches, at a pitch of 7.8 um from x = 1.6 um,
put the plate riser of the westmost switch 0.45 um from the free column that
its jog reaches, and DRC flagged M4.b where the two Metal4 lines run side by
side. The row now starts at x = 2.0 um, which leaves every riser at least
0.85 um from its free column.

### 3.10 Coupling between trim bits

The first map of 63 trim units kept each column symmetric about its middle
row and put bit 4 in the middle row of the four outer columns, so the lines
of those units ran under four plates of bit 5 each. t4 to t5 came to
15.4 fF, and the weight of a deselected bit then followed the state of the
other: the step from code 15 to 16 was 0.60 LSB and from 47 to 48 0.10 LSB
(cdac_trim, tt, extracted, 6.17 um bridge). A map with bit 2 in that middle
row cut t4 to t5 to 6.6 fF but raised t2 to t5 to 8.4 fF, and the step from
3 to 4 read 0.45 LSB against 0.09 LSB from 35 to 36. The map now holds bit 5
alone in the two outer columns of each side, but for two units of bit 2 at
one end of columns 2 and 6, so no line of bit 4 passes under bit 5. t4 to t5
is 5.5 fF and t2 to t5 4.9 fF, and every step lies between 0.12 and
0.48 LSB (cdac_trim, tt, extracted).

Metal5 lines to vss in the gaps between trim columns were also tried. They
cut t4 to t5 to 2.1 fF, but they added less vss per unit to bit 5, whose
outer columns already face the dummies, than to the other bits, so the carry
into bit 5 at the reset code grew to 0.44 LSB against 0.30 LSB without them
(cdac_trim, tt, extracted). They were not kept.

### 3.11 Bridge with the sixth trim bit

The 32 plates of trim bit 5 float when it is deselected and add to y in
series with their parasitic. With the 5.75 um bridge the first six-bit cell
gave E = -4.94, +4.20 and +9.24 LSB at codes 0, 32 and 63 (cdac_trim, tt,
extracted). Working from dE/dCb = -(E + 31) / Cb, the bridge went to
6.13 um, 6.17 um and, with the final trim map, 6.16 um (57.9 fF). E(31) is
now -0.12 LSB and E(32) +0.18 LSB, so E = 0 falls near code 31.4. The table
below gives E at the ends and at the reset code of the extracted cell.

| Corner | E(0) (LSB) | E(32) (LSB) | E(63) (LSB) | Steps (LSB) |
|---|---|---|---|---|
| tt | -10.11 | +0.18 | +6.01 | 0.12 to 0.48 |
| ss_cold | -10.42 | +0.02 | +5.94 | 0.12 to 0.49 |
| ff_hot | -9.74 | +0.37 | +6.11 | 0.11 to 0.48 |

Every step differs from its tt value by under 0.01 LSB at the other two
corners (signoff run of the cdac configuration, extracted), so the one
trim table that the cdac_trim bench writes at tt serves all three.

### 3.12 Ports at the ends and the feed-through channel

The column places a sampling and driver half at each end of the CDAC, and
about 35 lines and six rails must pass it (architecture, sections 12 and Q5).
x and bits 9 to 5 therefore leave at the MSB end and y, bits 4 to 0, e, the
trim inputs and top_rst at the LSB end, and the east 9.6 um of the cell hold
a channel from edge to edge: a Metal4 vss plane over 15 lines on Metal1, 15 on
Metal2, 5 on Metal3 and the rails vcm, vdd, vrefp, vrefn and vin on Metal3.
The single row of six trim switches spanned 47 um, so bit 5's two-finger
switch moved to a second row above the other five, and the LSB bit lines
run down a lane under the west dummy column of the trim array on Metal4 and
over the switch rows on Metal5 before they turn to their ports. y runs down
over the plane on TopMetal2. The cell grew from 50.4 by 233.7 um to 51.5 by
258.1 um, and LVS matched the pass-through ports, which meet no device, at
the first run.

### 3.13 Open edge of the first channel lines

The first channel coupled 0.008 fF into x and 0.026 fF into y when stepped at
the reset code (cdac_trim, tt, extracted), well inside the row. Only ft0 and
ft15, the westmost lines on Metal1 and Metal2, showed coupling in the
extracted netlist: 0.013 fF to x and y together, 0.27 fF to t5 and 0.25 fF to
b7 to b9. Their west sides faced the empty strip kept for the vdd jumper, and
Magic's fringe from an open edge reaches past the plane's west edge to the
trim and MSB plates. t5 floats whenever trim bit 5 is deselected, so in codes
0 to 31 its share would reach y as well, which a step at the reset code never
sees. A vss line on Metal1 and on Metal2 west of the first lines now takes
that fringe, the channel couples to vss and vdd alone in the extraction, and
the bench steps the channel at code 0, where every trim plate floats, as well
as at the reset code. Both read 0.000 fF. A check of the bench's deck with
1 fF and 0.5 fF placed from the channel to x and y read 1.0005 fF and
0.5002 fF.

### 3.14 Baseline of the held currents

The first channel measurement took the held source's current before the
step as its baseline from time zero. The MIM model leaks about 0.16 pA into
the held x, and the first point, at the operating point, differs from the
rest, so the baseline was off and the settling check failed. The bit lines
also take a few ns to return through their drivers after the channel's
edge. The baseline is now the mean over the half interval before the step,
and the run lasts 40 ns.

### 3.15 Bridge after the redraw

With the 6.16 um bridge the redrawn cell gave E(31) = +0.013 LSB and E(32) =
+0.358 LSB (cdac_trim, tt, extracted), so zero fell below code 31 and the
committed-table test failed. The second switch row lengthened the plate risers
of row A by 19 um, and y changed its route. From the 0.1 LSB that 10 nm of
side moves, the bridge went to 6.18 um (58.3 fF), which gives E(31) =
-0.185 LSB and E(32) = +0.162 LSB. The two bridge-coupling cases still end on
codes 33 and 34 on the new table, and the 4.7 fF case on code 42.

## 4 Model

### 4.1 Offset runs with the mismatch models

The model bench first took its comparator offset sigma from two runs of eight
lone comparators with seeds 11 and 12, appended as a second seed option after
the header's. ngspice keeps the first seed option of a deck, so both runs drew
the same values, and the 0.872 mV at tt (0.867 mV at ss_cold, 1.037 mV at
ff_hot) came from 8 draws counted twice. It gave no evidence about the
offset bench's figures. Every deck that the model seeds now has the header's
seed replaced, and a header with no seed option or two fails. A test shows
that two seeds give two drain currents of one mismatched kit NMOS, and that
the appended seed gave the same one.

The model now takes the whole offset at the top plates. The comparator part
comes from the offset_comparator deck at seeds 101 to 132, stopped after its
second ramp (0.5 mV a decision), which adds about 0.1 mV rms to a sample and
nothing that shows in the sigma. The top-plate reset part is the differential
residue on x after one top_rst pulse of 32 sampling blocks in one deck at seed
201, with x and y loaded by 1.3 pF. The draws are paired in order and summed.
The comparator sets the figure. The table below gives the sigma that the
model uses, its upper 95 % bound from chi-square and the share of 100 000
seeded calibrations outside 0.5 LSB at each, the rows calibration_yield_sigma
and calibration_yield (model at tt, ss_cold and ff_hot, extracted CDAC).

| Corner | Sigma (mV) | Upper bound (mV) | Outside at sigma | Outside at bound |
|---|---|---|---|---|
| tt | 1.352 | 1.797 | 0 | 0 |
| ss_cold | 1.501 | 1.996 | 0 | 0 |
| ff_hot | 1.312 | 1.745 | 0 | 0 |

These seeds give a lower sigma than the offset_comparator row's seeds 1 to 32
(1.43 to 1.56 mV), and each figure lies within the other's 95 % bounds. The
residue's sigma is 0.017 mV at tt, 0.280 mV at ss_cold and 0.051 mV at
ff_hot. The offset part costs 190 s of CPU at tt, 169 s at ss_cold and 168 s
at ff_hot, of which the sampling blocks take 32 to 40 s.

### 4.2 Code 511 narrow in the worst draws

The extracted bit 9 weighs 15.985 MSB units at tt (cdac_trim, extracted), so
before mismatch code 511 is about 0.5 LSB narrow. The worst draws of the model
miss it and print dnl_lsb = 1.0 at every corner, while INL stays at 0.52 to
0.63 LSB (model, tt, ss_cold, ff_hot). DNL has no limit in the specification,
and the draw with the worst INL at tt keeps code 511 at -0.95 LSB (the plot
in the datasheet). The short bit 9 is left as drawn.

### 4.3 Raw error of the calibration cases

The calibrations at raw errors of -3 to +3 LSB first moved E by a capacitance
added to y at every trim code. At -3 LSB about 150 fF had to come off y,
more than the parasitic left at code 0, and the model refused the side with
a negative capacitance to ground. The cases now
scale the bridge instead, by bisection on E(16), which moves the whole E(code)
table as a bridge error in the drawn cell would.

### 4.4 Agreement bench without the controller library

The agreement bench first failed at ss_cold and ff_hot with trim code 31 held
where 0 was preloaded. The work tree had no d_cosim library built, ngspice
reported that it could not load it and went on with the controller's outputs
at zero, and the bench caught it only through the trim code that it reads
back. Every deck run now fails on a library that cannot be loaded. CI builds
the library before signoff runs.

### 4.5 Trim range at a raw error of -3 LSB at ff_hot

At ff_hot 3.6 % of 10 000 calibrations end outside 0.5 LSB at a raw error of
-3 LSB (worst 1.09 LSB), against 0.4 to 0.7 % at tt and ss_cold (model,
extracted CDAC). The extracted E(31) is +3.17 LSB at ff_hot, so with the
bridge 3 LSB off the top code leaves about 0.2 LSB of range, and draws whose
trim units come out light run out of codes. The nominal part sits at
-0.02 LSB at ff_hot, so the figure is a margin against a bridge error that
the drawn cell does not have. The fraction is reported and has no limit.

### 4.6 Noise budget at 0.4 mV

With the comparator noise forced to 0.4 mV, the worst of the 100 draws gives
57.52 dB at ss_cold and 57.35 dB at ff_hot, with medians of 58.20 and
57.96 dB (make model-noise, model, extracted CDAC). The comparator term is
0.080 and 0.086 LSB squared at k = 0.908 and 0.874. model_sndr holds at 56 dB
and the stretch row of 58 dB is missed, as the budget restated with k
predicted. The comparator as designed gives 0.169 to 0.180 mV and 58.97 to
59.07 dB at the three corners.

### 4.7 Agreement at trim code 0 at ff_hot

The agreement bench reads 0.221 LSB between the model and the transistors at
trim code 0 at ff_hot, against at most 0.034 LSB at every other code and
corner (agreement, extracted CDAC). A copy of that test-port deck with twelve
reads showed the cause. After the LSB array rises, x_p - x_n falls by
0.19 mV every 100 ns (7.040 mV at 0.90 us, 6.846 mV at 1.00 us), which is
0.15 LSB per 100 ns, while state A and the MSB state hold within 5 uV. At
code 0 every trim plate floats and follows y up, and the likely cause, not
probed node by node, is the leakage of the off trim switches at 85 C pulling
y back. The test port reads 150 ns after each
step, while cdac_trim, and with it the model, reads 30 ns after, so the
reading at code 0 holds about 0.18 LSB more drift. The converter decides
within half a clock period of each step, as cdac_trim reads, and a part
trimmed near code 16 sees no drift that the agreement can resolve
(-0.004 LSB at ff_hot). The bench keeps its reading times.

### 4.8 Reset residue of the sampling halves at ss_cold

With the sampling halves the model bench read a top-plate offset sigma of
2.00 mV at ss_cold, of which 1.58 mV came from the reset residue (model,
ss_cold), where the single sampling block had given about 0.02 mV. The
residue run started from its operating point, where each x sat at 0.28 V
with its bottom plates on vrefn, and one 71 ns reset pulled it to vcm from
the 2.4 pF that the run gives each block's vcm. vcm fell to 0.48 V and x had
not settled when the pulse ended, so the residue read how far each draw's x
had lagged. In the converter x sits near vcm when its top plate is reset.
The run now starts x at vcm, and the residue reads 0.008 mV sigma over the
same 32 draws (a copy of the run, ss_cold). The lone comparator's sigma,
1.43 mV at ss_cold, is the rest of the 2.00 mV.

### 4.9 Standby SNDR at ss_cold

With a standby tail of six fingers (0.288 mV at ss_cold) the worst of 100
draws converted the 8-bit sine at 46.95 dB against the 47 dB of
model_standby_sndr, with a median of 47.51 dB (model, ss_cold). Seven
fingers bring the standby noise to 0.225, 0.255 and 0.213 mV at tt, ss_cold
and ff_hot (noise, schematic), for about 0.8 uW more in standby.

## 5 Controller and calibration

### 5.1 Trim table in the comparator's path

The first controller with the fit in E read the table with the search's
last result, which depends on the third vote, so comp ran through the vote,
the table and the adder into the sum register. The flow's setup slack at the
slow corner fell from 3.41 ns to 0.59 ns (flow, routed controller). The two
search results now wait in fit_code and trim_q, and the table is read in the
two cycles after the last vote, which brings the slack to 3.74 ns and adds
two cycles, 69 in all against the limit of 80.

### 5.2 Controller bench model changed a cycle early

With planted offsets of 4.2 LSB the controller bench reported one conversion
6 codes off its reference SAR. The bench set the array model of the next
case before the first edge of its reset, and that edge still closes the
last conversion of the case before, which the reference then converted with
the new offset. The model now takes its case after that edge. Offsets of
0.3 LSB or less between neighbouring cases had hidden it.

### 5.3 Trim code read before the fit ended

The first calibrate run after the sixth trim bit printed trim code 31 and a
calibrated step of +0.179 LSB, which is E(32) (calibrate, tt, schematic
blocks with the extracted CDAC). calibration ends 69 cycles after reset
release, at 5.89 us, and the bench read the trim pins at 5.89 us, in the
fit's last cycle, where trim_q still holds the second search's result. The
bench reads them at 6.0 us. Without offset both searches end on code 31,
the middle of that step lies 0.030 LSB above zero, and E(31) and E(32) are
equally far from it in the table's 1/64 LSB units, so the tie goes to 32.

### 5.4 Boost rail short after power-up at ss_cold

The first whole CI run with the boost rail read two conversion errors of
3.3 LSB at ss_cold, and calibration with -3 and -4.5 mV of planted offset
ended at -1.28 and -1.75 LSB there (convert and calibrate_offset, ss_cold,
CDAC extracted), while tt and +3 and +4.5 mV held. A copy of the -4.5 mV
deck that saved the trim code and x_p - x_n cycle by cycle showed the cause.
The first trial read -126 mV across the top plates, so the top-plate reset
had not acted, and the search dropped bit 5, which the planted offset then
could not undo. Both failing conversions were the second after power-up. The
reservoir of the boost rail is filled during reset by xrail_fill alone, and
the 0.3/1 device had not charged 3 pF at ss_cold by the first top-plate
reset. The device is now 1/0.3, and every whole-circuit bench holds reset for
1 us after the supply ramp, as the datasheet now asks. A copy of the
comparator with its latch as before the offset cut gave the same readings to
the fourth decimal, which cleared the latch.

### 5.5 Agreement at trim code 0 with the sixth bit

With 63 Ct floating at trim code 0, the drift of section 4.7 grew, and the
agreement bench read 0.276 LSB at ff_hot (agreement, ff_hot, CDAC extracted)
against the row's 0.25 LSB. The test port now reads 20 ns after the
top-plate release and 30 ns after each step, the intervals of the cdac_trim
bench from which the model takes its weights, and the converter decides within
half a clock period of each step. The same bench then reads 0.054 LSB. The
drift itself is measured by `make trim-leakage` (Corner crossings, section 5).

### 5.6 Controller power with the planned clock gates

With the calibration, result and mode groups gated, the SAR register, the
step counter and the five controls (22 registers) were clocked in every
cycle, and the routed controller drew 49.7 uW in full-mode conversions
against the target of 35 uW (flow, activity of the recorded full-mode run).
The clock tree took 18.5 uW of it. The tree builder gave the three clock
gates a tree of their own and delayed the registers' tree to match their
insertion delay, all with buffers of drive 8 and 16, so ten buffers switched
every cycle for 23 sinks. One tree through the gates, built from buffers of
drive 2 and 4, brought the run to 36.2 uW with the controls gated as well.
The SAR register is now clocked in two halves, each only at the edges that
try, decide or clear one of its bits, and the gates of these three groups of
five registers drive them with no tree, which saved three buffers each. The
full-mode run then draws 31.1 uW, with 12.8 registers clocked in an average
cycle and the step counter alone in every cycle.

### 5.7 Activity of an RTL VCD on the routed netlist

read_vcd takes a signal's activity only where its hierarchical name is a pin
of the netlist. A VCD of the RTL for the recorded full-mode run annotated the
71 ports and none of the 4045 cell pins, and report_power then ran every gated
clock at the full clock rate and gave 52.7 uW (flow, routed controller). Each
recorded run is therefore replayed on the routed netlist in Icarus, where
every cell pin is a signal of its own, and checked cycle by cycle against the
outputs that the RTL gave in the bench. The power session fails unless 90 %
of the signal pins and the output of every clock gate take their activity
from the replay. The pins of the ungated tree keep the clock's own activity,
which is the same.

### 5.8 OpenSTA's SDF in Icarus

The replay runs the typical delays, so that the clock tree cannot race its
own registers. Icarus stopped part way through the SDF that OpenSTA writes,
at its conditional paths, and cannot name an instance whose flat name holds
a dot, as the clock gates inside their wrapper do. The flow hands Icarus a
copy with the unconditional cell delays alone, without the gates, the
interconnect and the timing checks. The gates then switch with no delay in
the replay, about 0.1 ns early, which the replay's comparison with the RTL
would show if it moved any register.

### 5.9 Flow in a fresh clone

The flow's power session records the controller bench's runs into
build/flow/activity, which the flow had found in place where it was built.
In a fresh clone that folder did not exist, the bench could not start in it,
and the flow printed no figure (whole CI run). The flow now clears and makes
the folder with the others of its work area.

### 5.10 Sampling instants of a standby result

A full-mode result is registered 10 cycles after its sample and a standby
result 8, and the benches read codes at the middle of the valid strobe, half
a cycle after it rises. The demo placed every code 10 cycles before that
middle and drew its input there, and its first sample fell about 40 ns
before the sine started. The full-mode codes then sat 7 to 19 LSB off the drawn
input and the standby codes up to 60 LSB off, where the codes themselves were
right (demo, tt). The demo now takes each sample 10.5 or 8.5 cycles before
the strobe's middle by its mode flag, and starts the sine at the first
sample. The dc_levels bench places a standby result by its own 8 cycles too,
so that its sample falls 0.5 us into its level as a full-mode one does.


## 6 Drawn blocks

### 6.1 Driver settling at ss_cold

The first drawn driver halves missed their settling rows at ss_cold: bit 4
came within 0.25 LSB of its final value 25.6 ns after the enable and bit 9
22.2 ns after, against a quarter cycle of 17.86 ns (driver_lsb and
driver_msb benches, extracted halves). The NMOS enables followed the weak
enable ramp itself, which at ss_cold is halfway only 4.7 ns after track
falls, and the parked enable of bits 9 and 8 followed 8 ns after. The weak
PMOS now charges only en_ramp, which drives the enb inverter and the park
NOR, and en is inverted again from enb, so every driver turns on hard at the
ramp's midpoint. Bits 4 and 9 take a second 4u/2u pair beside the first,
mirrored east of the plate riser so the output stays on the 7 um bit-line
pitch. The extracted halves then settle in 8.2, 12.6 and 6.7 ns (LSB) and
8.2, 12.0 and 6.7 ns (MSB) at tt, ss_cold and ff_hot (`signoff run
signoff/driver.toml`). en_ramp runs on its own short track because every
femtofarad on it delays the turn-on.

With the extracted drivers and the CDAC in the converter, the drivers turn
on 1.43, 1.90 and 1.27 ns after the last main sampling gate is below 0.3 V,
and when park falls the drivers of bits 9 and 8 are off 0.62, 0.81 and
0.58 ns before their gate line has risen by 0.5 V (sample bench at tt,
ss_cold and ff_hot, sampling halves from their schematics). No bench yet
checks that the plain-enable drivers are off before the switches close when
track rises.

### 6.2 Faults of a drawn cell

The planted standby_park fault changed only the driver schematic. Once the
converter's benches take the extracted driver halves, a schematic patch no
longer reaches the simulated circuit, so the fault now patches the driver
script too, as a slip carried from the schematic into the drawing would
look, and is built with the layout. The sample bench then reads 411 mV of
parked plate movement against 0.1 mV (tt). driver_park_enable, which
patches the drawing alone, is caught by LVS of the MSB half. Both patches
carry text context and had to be rebuilt whenever the schematic or the
script moved under them.

### 6.3 Sampling halves in the converter

With both sampling halves extracted in the converter's sample bench, two
rows failed that held with the schematic halves.

At ff_hot the top-plate reset gates were boosted only 0.64 to 0.70 V above
vcm, against 0.78 to 0.90 V with the schematic halves. gate_top carries
about 11 fF of wiring in the drawn halves, which takes a share of the 54 fF
boost capacitor's charge. At the last release, after the standby conversion,
y falls about 0.5 V through the 1.4 um floating capacitor while the gate is
joined to the capacitor and takes another 45 mV off it. Where the gate
stayed below half the supply above vcm, the order measure found the fall of
a later release and read -356.72 ns with no failed measure. The measure now
ends its search 20 ns after each edge, and on the old halves it then counts
the missing release of the N-side x gate at the standby release. The top
generator's capacitor is now 7.4 by 8.3 um (about 92 fF), drawn west of its
old place so that its tabs keep their Metal4 columns, and the lowest boost
is 0.747 V above vcm (sample, ff_hot, halves extracted).

At ss_cold the top_plate_switch_stress row read 1.329 V. With the driver
enables buffered, the first driver step comes 4.4 ns after top_rst falls,
before the slow inverter had let hold fall, so y rose to 1.31 V while its
reset gate was still held at 0 V. The slow inverter's PMOS is now 1.5 um
long instead of 3 um. In a run on the extraction with both changes, hold is
halfway down 3.2 ns after top_rst falls at ss_cold, 1.1 ns after the reset
gate is low and 1.2 ns before the first driver step, and 1.8 ns after at
ff_hot, 0.7 ns after the reset gate is low. The margin on the ff_hot side is
the smaller one, because a hold that falls first leaves the gate floating
above ground.

The sample bench then meets every row at every corner with the sampling,
driver and CDAC cells extracted, with the figures below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| track_error_mv | 0.0136 | 0.0337 | 0.0064 |
| top_settle_mv | 0.043 | 0.073 | 0.031 |
| order_ns | 0.56 | 0.983 | 0.381 |
| vgs_max_v | 0.953 | 0.985 | 0.925 |
| stress_max_v | 1.180 | 1.224 | 1.154 |
| park_current_na | 0.031 | 7.5e-06 | 7.40 |
| park_plate_mv | 0.047 | 0.055 | 0.065 |
| reset_gate_drain_v | 1.137 | 1.127 | 1.146 |
| measure_failures | 0 | 0 | 0 |

The schematic halves, which carry no wire loads, read a stress_max_v of
1.346 V at ss_cold (gate_top against boost_top in the P-side LSB top
generator, gate floating below ground with boost_top at the rail). The
extracted halves read 1.224 V there. The converter now simulates the
extracted halves, and the schematic is held to the drawing by LVS, so no
change was made for it.

With the extracted halves, dc_levels at tt holds all its rows: calibration
ends on trim code 31, and every full-mode, over-range, reset and standby
level converts to its ideal code (dc_levels, tt, comparator from its
schematic, every other cell extracted).

### 6.4 Comparator output in close decisions

The comparator's output pulsed in close decisions. Both StrongARM arms fell
below the output inverters' threshold before the latch separated them, so
set_b and rst_b fell together and comp pulsed for 0.5 to 0.7 ns (9 to 16
short pulses a seed on the offset ramp, schematic, tt). Each side of the SR
latch is now set through a NAND of its own arm, inverted by a low-threshold
inverter, and the other arm, which reaches the NAND directly. The other arm
therefore blocks a side before its own arm can set it, and both sides are
never set at once. The offset ramp then counts no pulse at any completed
seed of any corner (comparator configuration, extracted), and the worst
wrong-way excursion of comp fell from a full swing to 15 mV (schematic, tt).
comp crosses about 2.35 ns after the clock's falling edge, against 1.8 ns
before, far inside the 35 ns at which the controller samples it.

A 0.3 um inverter PMOS failed the kit's DRC at its contact strip (M1.d,
V1.c, V1.c1, M2.b), so it is 0.5 um against a 1.5 um NMOS, which switches
near 0.52 V. Drawn, the cell then had 1.05 mV of offset without mismatch,
and first_decision on the extracted cell read 8 wrong decisions at its
0.3 mV input. The two arms take mirror levels in the gate channels, so one
arm's gate stubs were 1.2 um longer and the arms differed by 0.56 fF. The
nearer arm's stubs now run on to its partner's level, the arms differ by
0.08 fF, the offset without mismatch is -0.10 mV and first_decision reads
0 wrong (a copy of the converter configuration with the comparator
extracted, tt).

The pulse counter starts once comp has reached a rail, because the SR latch
can start balanced at mid-supply, and it accepts time steps of up to 0.5 ns
at a crossing, because the ss_cold decisions cross with steps of up to
0.35 ns. At ss_cold, seed 18 of the extracted comparator stops with
'timestep too small' at reltol=1e-3 and runs through at 1e-4 (a hand run,
offset -0.90 mV, no pulse). After the clock track was trimmed (section 6.5)
seed 5 stops there too. The configuration keeps 1e-3, because its 96 ramps
already take about 80 CPU-minutes. Seed 5 stopped 1.9 ns after a falling
edge of clk, past the last breakpoint at 1.5 ns, where a close decision was
still regenerating and the step had grown; with breakpoints on to 2.3 ns
after each edge every seed at ss_cold runs through (section 7.2).

### 6.5 Comparator wider than the column

The drawn comparator was 52.07 um wide against the 52 um column (bounding
box of its GDS). The latch clock's Metal3 track is mirrored about the
latch's axis so that both arms cross the same length of it, and its mirrored
west end fell at x = -0.27 um. The mirrored end now stops at the cell's west
edge, which leaves the arms' crossings as they were, and the cell is 51.8 um
wide with DRC 0 and LVS matching (comparator configuration, DRC, LVS and
extraction only).

### 6.6 Bridge-coupling cases with the drawn sampling halves

With the drawn sampling halves in the converter, calibrate_33 and
calibrate_34 ended on codes 32 and 33 (whole CI run). The calibrate bench's
raw error at code 32 read +0.449 LSB at tt against +0.162 LSB in the table of
the CDAC alone, because the halves' wiring on y adds to the LSB side's
parasitic. The cases were aimed on the table alone, so both crossings moved
down one step. The cases now add 1.10 fF and 1.56 fF across each bridge,
aimed on the table shifted by the converter's +0.287 LSB, which puts each
crossing mid-step, and the runs end on codes 33 and 34 with step errors of
+0.127 and +0.120 LSB (calibrate_33 and calibrate_34, tt). The unit test of
the cases applies the same shift. The controller needs no change, because
its searches find the crossing of the converter's own E, and the fit only
averages the two results through the table's steps (calibrate, tt: code 31,
step error +0.110 LSB).

### 6.7 Noise bench with the starved tail of the planted fault

After the comparator's new output stage, the planted comparator_tail fault
(the full tail drawn at a tenth of its width) was no longer caught: its
noise run at ff_hot stopped with 'timestep too small' at the first
decision, 21 ns into the latch transient, so the row gave no value instead
of failing (whole CI run). The noise bench's latch transient now holds its
steps under 20 ps. The faulty copy then reads 0.926, 1.882 and 0.586 mV at
tt, ss_cold and ff_hot against 0.4 mV, and the design reads 0.1240, 0.1300
and 0.1274 mV as before (noise, schematic comparator).

### 6.8 Power with the drawn halves

With the sampling and driver halves simulated from their extractions, the
power row rose from 37.58 uW to 40.31 uW at tt (power, the schematic
halves before they were drawn, against the whole CI run), above the 40 uW
that the design aims at. vrefp now gives 9.61 uW, because the boost rails
fill from it and charge the drawn gate lines and the larger top generators
(section 6.3) each cycle, and vdd gives 32.48 uW. A copy of the power deck with every
block on its own vdd source gives the comparator 27.35 uW, the sampling
halves 2.97 uW, the kit's buffers 1.39 uW, the drivers 0.51 uW and the
CDAC's trim switches 0.25 uW in the full mode. The comparator's noise is
0.13 mV at its worst corner against the 0.2 mV design number, so its tail
can give up the 0.31 uW, but that change needs the noise, offset and
calibration rows run again and is not made yet. It stands in the pending
list.

### 6.9 Controller testbench built twice at once

In one whole CI run the controller bench and the flow both failed to link
the controller testbench (undefined references to Vtapir_ctrl), so their
rows gave no value and the controller_vote fault could catch nothing. Both
benches depend on the same make target, build/rtl/controller_bench, and
signoff starts them side by side, so two Verilator builds wrote one folder
at once. Earlier runs had started them far enough apart. `make all` now
builds the testbench before signoff runs, and the two benches started side
by side from a fresh clone met their rows.

### 6.10 Power target from the vcm generator

The power row read 40.31 uW at tt against the 40 uW that the design aims at
(section 6.8). The two halves of the vcm generator, diode-connected NMOS
stacks from vrefp to vrefn in the MSB sampling halves, drew 2.7 uA each, so
5.4 uW came from vrefp and 1.1 uW went back into vrefn: 4.3 uW of the 40.31,
and the same in both modes. Halving both devices' widths (1.5 um and 1 um)
gave 38.18 uW, but vcm then recovered too slowly from the top-plate resets:
sample_top_reset read 0.141, 0.190 and 0.154 mV at tt, ss_cold and ff_hot
against 0.2 mV, where the 2.7 uA generator read 0.059, 0.055 and 0.077 mV
(sample, extracted halves). Three quarters of the width (2.25 um and 1.5 um,
2.0 uA) read 0.049, 0.146 and 0.120 mV, and the power row 39.22 uW with a
standby ratio of 0.589 (power, tt, extracted halves, `signoff sim` runs).
The MSB half is 0.7 um shorter, 63.8 um. The comparator keeps its tail,
whose resizing to its noise would need the noise, offset, calibration and
first-decision rows run again on the drawn comparator.

### 6.11 Comparator extracted in the converter

The converter's benches simulated the comparator from its schematic because
the noise deck read the latch pair by device name and the lone-comparator
post refused the alternating decisions of the extracted cell. The noise deck
now takes the pair from latch_pair.inc, which bench/comparator_noise.py
writes from the netlist for both configurations and the model, and the
lone-comparator offset and hysteresis rows are judged once, in the
comparator configuration, on the same extracted cell, deck and seeds. The
model's seeded offset runs read each leg's trip point as the middle of its
band of changing decisions. The planted comparator_tail fault now narrows
the tail's fingers in both the schematic and the drawing, so LVS still
matches and the extracted comparator's noise row fails (0.92 mV at tt
against 0.4 mV, noise bench on a patched copy).

With every block extracted the rows at tt held (`signoff sim` of each bench
at tt): comparator_decisions and comparator_first_decision 0, calibration 69
cycles and 0.109 LSB after it, dc_levels 0 LSB, standby_switch 0,
calibration_yield 0 and model_standby_sndr 47.5 dB. standby_dc_levels reads
4 LSB, one 8-bit code, at its limit: the standby levels sit a code high on
four of the eight levels, as an offset of about half an 8-bit LSB does once
the mid-scale offset is taken out in whole codes. In standby the input is
sampled on bits 7 to 0 alone, so an offset at the top plates counts four
times over against the input.

The power rose: 41.12 uW in the full mode against 39.23 uW, and 25.05 uW
in standby against 23.09 uW, so standby_power_ratio reads 0.609 against 0.6
(power, tt). A copy of the power deck with the comparator and its clock
buffer each on its own ammeter gives the comparator 29.00 uW and 14.41 uW
against its schematic's 27.31 uW and 13.00 uW, and the buffer 0.82 uW
against 0.63 uW in both modes: the drawn cell's wiring on the latch's arms
and clock switches every cycle. The standby tail cannot be cut to make up
for it, because model_standby_sndr keeps only 0.3 dB over its limit. Both
figures stand in the pending list.

The whole CI run that followed met every other row at every corner but
comparator_first_decision at ss_cold: with the standby tail, the fifth of
the bench's eight first decisions, +0.3 mV differential half a cycle after
the enable, read low (first_decision, extracted comparator). The full tail
decides all eight right at every corner, and the standby tail at tt and
ff_hot. A copy of the lone comparator's offset ramp with pre_low high and
no mismatch gives the drawn cell's own offset at the standby tail as
-0.40 mV at ss_cold, with decisions that change over a band of 0.4 mV,
against -0.15 mV and no band at the full tail (offset_comparator deck,
extracted comparator, ss_cold, one run). The bench's 0.3 mV input cannot
overcome that on every decision. The standby tail's mirror xmts sits east of
the cell's axis, where the full tail xmt is centred on it; a standby tail
drawn about the axis is the first thing to try. The row stands in the
pending list.

The planted case calibrate_33 ended on code 32 against its 33 (calibrate_33,
tt). The case puts the crossing mid-step between codes 32 and 33 so that
both searches end on 32 and the fit's tie goes up to 33, which holds only
with no offset at the top plates. A trim trace of a deck copy shows the
first search rejecting bit 5 and the second keeping it and rising to a last
trial of 33, as an offset of about 0.2 mV at the top plates in one
direction would move them, and the fit lands on 32 with a step error of
-0.120 LSB. The case stays as it was aimed, and its code row is a listed
miss in the pending list; calibrate_34 still ends on 34 and
calibrate_bridge within 0.002 LSB.

### 6.12 KLU and .noise

With KLU in the configurations' options, every .noise run stopped: ngspice
refuses a noise analysis under KLU ('Noise simulation is not (yet)
supported'), and an `option sparse` in the control section does not undo
the deck's option. The noise deck and the model's noise run now read a copy
of the corner's header with klu replaced by sparse (bench/decks.py,
sparse_header); .ac runs under KLU.

### 6.13 Metal5 space beside the rail reservoir

In both sampling halves the bottom plate of the rail reservoir (22 um and
23 um MIMs, plates 23.2 um and 24.2 um wide) faced the bottom plate of a
gate bootstrap capacitor at 0.4 um: that of bits 4 to 0 and e in the LSB
half (13 um MIM, plate 14.2 um wide, 14.2 um of run) and that of bits 9 and
8 in the MSB half (12 um MIM, plate 13.2 um, 13.2 um of run). M5.f asks
0.6 um where a line is wider than 10 um and the run is longer than 10 um.
Neither the kit's KLayout deck, which signoff runs, nor layout/rules.py
reported it: both measure the space from every metal edge to the edges of
the wide lines with shielding on, and a line that is wide itself has its
edge in both inputs, which shields the pair. rules.py now measures with
shielding off, and its cases include two wide lines facing each other
(m5_facing_0p40, m5_facing_0p60 and m3_facing_0p23), in which the shielded
measure finds no pair at all. The bootstrap capacitor moved 0.2 um west in each half,
with its TopMetal1 lead and the Metal4 riser that it lands on (boost_top
and top98, now at 11.95 um), so the plates stand 0.600 um apart (`make
rules`). Both halves keep their 51.8 um width.

## 7 Run time of CI

### 7.1 CPU time over the budget

The last whole run of `.ci/run` before the changes below took 57 min 44 s
on 8 cores and 382.7 CPU-minutes, against 30 minutes and 180 CPU-minutes
(aim 150). A profile of 2 us of the calibrate deck at tt (perf, 57 s of CPU)
put 45 s in loading the matrix, most of it in the PSP model's evaluation of
about 680 transistors, 7.4 s in factoring and 1.2 s in solving, over 3 198
accepted and 892 rejected time points. Of the options tried on that run,
method=trap took 22 % less, with fewer time points, but trapezoidal
integration flips the sign of the latch's unstable mode at steps over twice
its 20 ps time constant (section 1.3), so gear stays. vntol=1e-5,
abstol=1e-10, trtol=7 and maxord=3 changed nothing. The KLU solver gave the
same 3 198 time points and iterations and the same read-outs to 1e-6
relative in 12 % less CPU time (49.7 s against 56.9 s), and every
configuration with whole-circuit or comparator runs now uses it. On the lone
extracted comparator, whose matrix is small, it saved 4 %.

The whole-converter runs simulate about 440 us in all (calibrate 21 runs of
6.22 us, dc_levels and convert about 190 us, calibrate_offset 50 us, offset
40 us, the bridge cases 19 us, power 9 us) at about 35 s of CPU per us on a
loaded machine, and the drawn comparator's 99 ramps take about 30 s each.
Three changes shorten runs without dropping a row. The convert bench no
longer calibrates: it preloads the trim code of the dc_levels bench's reset
run at the same corner, which whichever of the two comes first runs under a
lock and the other reads (bench/decks.py, shared_run), and it converts its
32 codes at tt and 16 elsewhere in two preloaded runs side by side, 15.5 us
less in all. The offset bench ramps one LSB across two conversions instead
of four, 3.05 us a seed instead of 5.05 us, which leaves at most 1/4 LSB of
quantization in each sample's mean against a spread near 0.9 LSB. The first
shared run at tt ran twice, once for each bench, because signoff heads each
bench's netlist with a comment naming it; the key now leaves comment lines
out.

The 21 calibrate runs (about 76 CPU-minutes) must each calibrate from reset,
and 69 cycles of calibration are most of each. With the cuts above the
budget is still missed by far, and the row ci_run_time stands in the
pending list with the figures of the last whole run.

### 7.2 Comparator ramps

The offset ramp of the lone comparator ran three passes that each rose and
fell: 15, 19 and 27 decisions. Only the last is measured, and the first two
only place the next pass's centre. The hysteresis is -0.1 to 0 mV at every
corner (offset_comparator, schematic, 32 seeds), so a rising leg alone
places the trip point as well, and the first two passes now only rise: 8 and
10 decisions, 45 in all instead of 61. The last pass is unchanged. On the
same seeds the schematic comparator gave 1.348 mV at tt as before, and the
extracted one 0.965 mV against 0.966 mV, with the same trip bands and no
short pulse (`signoff sim` of offset_comparator and comparator_offset at
tt), in 4.4 and 14.1 CPU-minutes for 33 runs each. The extracted cell has 123
transistors and about 1 400 capacitors against the schematic's 53
transistors, which is why its ramps cost three times as much.

A profile of a whole calibrate run at tt (`rusage`, 6.22 us, 159 s of CPU)
counted 10 380 accepted and 2 944 rejected time points and 46 023
iterations, 138 s of them in loading the matrix: about 118 time points a
clock cycle, 45 in the 2.5 ns after the rising edge of clk and 42 after the
falling one, where the controller's outputs switch and the latch decides.
The cost is the PSP evaluation of about 690 transistors at each iteration,
which no option tried so far lowers without changing the decisions. A tran
step of 35 ns in place of 10 ns, which raises the largest step between the
edges, gave 10 243 accepted time points against 10 380 and the same
read-outs to 1e-6, in no less time (178 s against 160 s on a machine running
other benches), so the steps are set by the truncation error, not by the
largest step.

Seed 5 of the extracted comparator at ss_cold stopped on 'timestep too
small' 1.9 ns after a falling edge of clk, in a close decision that was
still regenerating after the last breakpoint at 1.5 ns, where the step had
begun to grow. The breakpoints now run on to 2.3 ns after each edge, and
all 32 seeds at ss_cold run through: 1.036 mV of offset sigma and no short
pulse (`signoff sim` of comparator_offset, ss_cold, 19.7 CPU-minutes for 33
runs). Seed 5 alone reads 1.65 mV.

### 7.3 A whole run past the 120 minutes

The whole run of `.ci/run` on the design of section 6.13 took 137 min 33 s
and 875.4 CPU-minutes, past the 120 minutes in which a run lands: 18 minutes
for the comparator's configuration, 86 for the converter's rows and 31 for
its planted faults, one after the other. A calibrate run at tt alone on an
idle machine took 521 s of CPU the same day (`signoff sim`, 6.22 us), where
section 7.2 gives 159 s, so the machine was slower as well.

These changes shorten the run; no row, sample, corner or conversion was
dropped.

- The planted cdac_unit fault runs the model bench again at every corner,
  and 4 900 of the 5 200 s summed over its runs went to the 96 comparator
  ramps and the top-plate reset runs, which the fault does not touch. Those
  block runs are now stored under `build/stored_runs` (bench/decks.py,
  stored_run), under a key of the deck, of the cells that it calls cut from
  the corner's netlist, of ngspice's start-up file less its source path, and
  of the ngspice binary and every model and .osdi file by path, size and
  time. A later run of the same deck on the same cells, in the fault's copy
  of the tree for one, takes the stored log and data; a failed run stores
  nothing, and the model bench prints how many of its runs it took from the
  store. In the whole run below the four planted faults took 167 s in
  place of 1 862 s, and the model bench of cdac_unit took all 32 ramps and
  the reset run of each corner from the store.
- The six configurations run side by side, each into a log that the
  Makefile prints in turn once all have ended; any that fails fails the
  target. The converter's takes every core and the others four each. The
  calibrate, power and bridge-case decks may take 60 minutes a run, since a
  run shares its core with the other configurations.
- The model's 32 ramps of a corner go four at a time and calibrate_offset's
  four cases at once, since both benches had ended last.
- The startup deck held the step under 20 ps for the whole 2.01 us of its
  fast-ramp run, about 100 000 time points, so that the SR latch resolves
  (section 2.6). A pulse source now puts a breakpoint every 36 ps over the
  first 100 ns of each run, which holds the step under 20 ps through the
  10 ns ramp and 90 ns after it, and the rest of the run is free. Each
  corner's run took 11 s in place of about 470 s, with bias_ratio 1.0000,
  1.0000 and 1.0000 and bias_level 1.000005, 1.000009 and 1.000006 at tt,
  ss_cold and ff_hot, as before (`signoff sim` of startup).

xtrtol was tried and is not among them. ngspice replaces trtol by xtrtol
in a deck that holds code models (the controller's d_cosim and its
bridges), and 7 is SPICE's own trtol. On the first 2.5 us of the calibrate
deck at tt (extracted blocks), xtrtol 2, 3, 4, 6 and 7 took 16 783,
15 121, 13 958, 12 104 and 11 687 iterations, with 4 002 against 2 753
accepted and 1 022 against 539 rejected points from 2 to 7; itl4=20,
trtol=12, maxord=2 and bypass=1 changed nothing, and reltol=2e-3 took
13 668. Calibrate at each corner ended on the same trim codes with xtrtol=7
(31, 31 and 29) and step errors within 0.003 LSB. A whole run with
xtrtol=7 then stopped on 'timestep too small' in 16 runs: 15 in the supply
ramp, 20 to 34 ns from zero, and calibrate at ff_hot on sample 1 at
1.215 us, in calibration. In the two logs read, power at tt and that
calibrate run, the stop followed warnings that a voltage across the
comparator's rsil resistors (the bias resistor and the preamplifier loads)
passed the model's vmax. A breakpoint every 0.5 ns over the first 70 ns
took the power deck at tt through the ramp to 200 ns, where that copy stopped as planned, and so did a 100 ns
ramp, but neither bears on the stop in calibration. Where its runs went
through, the figures moved little: the agreement bench's worst read-out at
ff_hot was 0.129 LSB against 0.126 LSB with xtrtol=2. As 3 had
stopped four of about sixty runs on earlier circuits (section 1.8), the
whole-converter decks keep xtrtol=2. On the lone-comparator decks, which
hold no code model and keep trtol at 7 with their own forced steps, a ramp
took 78 s either way.

The whole run of `.ci/run` with these changes (fresh clone, empty HOME,
8 cores) took 98 min 20 s and 763.5 CPU-minutes: every block configuration
SIGNOFF PASS, 50 of the 54 converter rows met and the same four in the
pending list at the same figures, all six planted faults caught. The
figures read against the README's tables came out the same (conversion_tt
62.42 dB, power 41.12 uW, model_agreement +0.078, +0.085 and +0.126 LSB,
dc_levels 0 LSB at each corner). The machine ran 7.8 cores on average to
the end, so the run is bound by its CPU time, and the budget of 180
CPU-minutes is missed by more than four times; ci_run_time stays in the
pending list.
