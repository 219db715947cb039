# tapir-column corner crossings

The locked corners pair slow transistors with a cold, low supply and fast
transistors with a hot, high one. The crossings below take the other ends of
the specification's ranges (supply 1.08 to 1.32 V, temperature -20 to 85 C)
and set the passives against the transistors. Each block's shortest bench and
the calibrate bench run once at every crossing, outside CI, and signoff judges
every row of the sign-off configuration at each of them.

## 1 Corners

The configuration bench/crossings.toml includes signoff/tapir.toml and adds
the four corners in Table 1.1. Every corner keeps the references at 0.2 V and
1.0 V and the clock at 14 MHz.

| Corner | MOS | Supply (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_1v32 | ss | 1.32 | -20 | wcs |
| ff_hot_1v08 | ff | 1.08 | 85 | bcs |
| ss_cold_bcs | ss | 1.08 | -20 | bcs |
| ff_hot_wcs | ff | 1.32 | 85 | wcs |

## 2 Results

`make crossings` runs bench/crossings.py, which calls
`signoff sim bench/crossings.toml BENCH --corner CORNER --samples 0 --out build/crossings/BENCH_CORNER`
for the benches sample, comparator, noise, startup and calibrate at each
corner, three at a time, and writes Tables 2.1 and 2.2 from what the runs
printed. The tables are generated, so they are changed only by running the
target again. Mismatch samples are left out. The sample, comparator, noise
and startup benches simulate their own block from its schematic (the sample
bench carries its own CDAC load). The calibrate bench simulates the whole
circuit with the CDAC extracted from its drawn layout and the other blocks
from their schematics, and the Source column names the netlists that
signoff reported for each run. The runs in the tables below went two at a
time, with the six-bit trim array of the drawn CDAC, the boost rail of the
sampling block fed from vrefp, and the trimmed comparator bias.

<!-- crossings table: written by bench/crossings.py -->
Table 2.1 gives every row that the runs printed, as signoff judged it at the crossing.

| Corner | Bench | Row | Result | Source |
|---|---|---|---|---|
| ss_cold_1v32 | sample | sample_tracking | met: 0.00818606 mV (at most 0.2) | schematic |
| ss_cold_1v32 | sample | sample_top_reset | met: 0.0477098 mV (at most 0.2) | schematic |
| ss_cold_1v32 | sample | sample_order | met: 0.7002 ns (at least 0.2) | schematic |
| ss_cold_1v32 | sample | sample_gate_drive | met: 0.937316 V (at most 1.32) | schematic |
| ss_cold_1v32 | sample | sample_device_stress | met: 1.15124 V (at most 1.32) | schematic |
| ss_cold_1v32 | sample | sample_measures | met: 0 measures (at most 0) | schematic |
| ss_cold_1v32 | comparator | comparator_decisions | met: 0 decisions (at most 0) | schematic |
| ss_cold_1v32 | noise | comparator_noise | met: 0.157132 mV (at most 0.4) | schematic |
| ss_cold_1v32 | noise | comparator_noise_stretch | met: 0.157132 mV (at most 0.25) | schematic |
| ss_cold_1v32 | startup | bias_startup | met: 0.9999986 ratio (at least 0.9, at most 1.1) | schematic |
| ss_cold_1v32 | startup | bias_startup_level | met: 1.000002 ratio (at least 0.8, at most 1.2) | schematic |
| ss_cold_1v32 | calibrate | boundary_calibrated | met: 0.01312583 LSB (at least -0.5, at most 0.5) | schematic, CDAC extracted |
| ss_cold_1v32 | calibrate | boundary_raw | measured: 0.01268018 LSB (no limit) | schematic, CDAC extracted |
| ss_cold_1v32 | calibrate | calibration_cycles | met: 69 cycles (at most 80) | schematic, CDAC extracted |
| ss_cold_1v32 | calibrate | trim_plates_calibrate | met: 0.003354303 V (at least -0.1) | schematic, CDAC extracted |
| ss_cold_1v32 | calibrate | calibrated_offset_zero | met: 0.01312583 LSB (at least -0.5, at most 0.5) | schematic, CDAC extracted |
| ff_hot_1v08 | sample | sample_tracking | met: 0.00832991 mV (at most 0.2) | schematic |
| ff_hot_1v08 | sample | sample_top_reset | met: 0.0415003 mV (at most 0.2) | schematic |
| ff_hot_1v08 | sample | sample_order | met: 0.8913 ns (at least 0.2) | schematic |
| ff_hot_1v08 | sample | sample_gate_drive | met: 0.915671 V (at most 1.32) | schematic |
| ff_hot_1v08 | sample | sample_device_stress | met: 1.068 V (at most 1.32) | schematic |
| ff_hot_1v08 | sample | sample_measures | met: 0 measures (at most 0) | schematic |
| ff_hot_1v08 | comparator | comparator_decisions | met: 0 decisions (at most 0) | schematic |
| ff_hot_1v08 | noise | comparator_noise | met: 0.1915418 mV (at most 0.4) | schematic |
| ff_hot_1v08 | noise | comparator_noise_stretch | met: 0.1915418 mV (at most 0.25) | schematic |
| ff_hot_1v08 | startup | bias_startup | met: 1 ratio (at least 0.9, at most 1.1) | schematic |
| ff_hot_1v08 | startup | bias_startup_level | met: 1 ratio (at least 0.8, at most 1.2) | schematic |
| ff_hot_1v08 | calibrate | boundary_calibrated | met: 0.255485 LSB (at least -0.5, at most 0.5) | schematic, CDAC extracted |
| ff_hot_1v08 | calibrate | boundary_raw | measured: 0.4711344 LSB (no limit) | schematic, CDAC extracted |
| ff_hot_1v08 | calibrate | calibration_cycles | met: 69 cycles (at most 80) | schematic, CDAC extracted |
| ff_hot_1v08 | calibrate | trim_plates_calibrate | met: 0.00392139 V (at least -0.1) | schematic, CDAC extracted |
| ff_hot_1v08 | calibrate | calibrated_offset_zero | met: 0.255485 LSB (at least -0.5, at most 0.5) | schematic, CDAC extracted |
| ss_cold_bcs | sample | sample_tracking | met: 0.00648868 mV (at most 0.2) | schematic |
| ss_cold_bcs | sample | sample_top_reset | met: 0.0463222 mV (at most 0.2) | schematic |
| ss_cold_bcs | sample | sample_order | met: 1.0714 ns (at least 0.2) | schematic |
| ss_cold_bcs | sample | sample_gate_drive | met: 0.932256 V (at most 1.32) | schematic |
| ss_cold_bcs | sample | sample_device_stress | met: 1.06973 V (at most 1.32) | schematic |
| ss_cold_bcs | sample | sample_measures | met: 0 measures (at most 0) | schematic |
| ss_cold_bcs | comparator | comparator_decisions | met: 0 decisions (at most 0) | schematic |
| ss_cold_bcs | noise | comparator_noise | met: 0.1857881 mV (at most 0.4) | schematic |
| ss_cold_bcs | noise | comparator_noise_stretch | met: 0.1857881 mV (at most 0.25) | schematic |
| ss_cold_bcs | startup | bias_startup | met: 0.9999991 ratio (at least 0.9, at most 1.1) | schematic |
| ss_cold_bcs | startup | bias_startup_level | met: 1.000002 ratio (at least 0.8, at most 1.2) | schematic |
| ss_cold_bcs | calibrate | boundary_calibrated | met: 0.08729768 LSB (at least -0.5, at most 0.5) | schematic, CDAC extracted |
| ss_cold_bcs | calibrate | boundary_raw | measured: 0.3883896 LSB (no limit) | schematic, CDAC extracted |
| ss_cold_bcs | calibrate | calibration_cycles | met: 69 cycles (at most 80) | schematic, CDAC extracted |
| ss_cold_bcs | calibrate | trim_plates_calibrate | met: 0.003524791 V (at least -0.1) | schematic, CDAC extracted |
| ss_cold_bcs | calibrate | calibrated_offset_zero | met: 0.08729768 LSB (at least -0.5, at most 0.5) | schematic, CDAC extracted |
| ff_hot_wcs | sample | sample_tracking | met: 0.023066 mV (at most 0.2) | schematic |
| ff_hot_wcs | sample | sample_top_reset | met: 0.0638362 mV (at most 0.2) | schematic |
| ff_hot_wcs | sample | sample_order | met: 0.649 ns (at least 0.2) | schematic |
| ff_hot_wcs | sample | sample_gate_drive | met: 0.927446 V (at most 1.32) | schematic |
| ff_hot_wcs | sample | sample_device_stress | met: 1.08177 V (at most 1.32) | schematic |
| ff_hot_wcs | sample | sample_measures | met: 0 measures (at most 0) | schematic |
| ff_hot_wcs | comparator | comparator_decisions | met: 0 decisions (at most 0) | schematic |
| ff_hot_wcs | noise | comparator_noise | met: 0.1673219 mV (at most 0.4) | schematic |
| ff_hot_wcs | noise | comparator_noise_stretch | met: 0.1673219 mV (at most 0.25) | schematic |
| ff_hot_wcs | startup | bias_startup | met: 1 ratio (at least 0.9, at most 1.1) | schematic |
| ff_hot_wcs | startup | bias_startup_level | met: 1 ratio (at least 0.8, at most 1.2) | schematic |
| ff_hot_wcs | calibrate | boundary_calibrated | met: 0.007596486 LSB (at least -0.5, at most 0.5) | schematic, CDAC extracted |
| ff_hot_wcs | calibrate | boundary_raw | measured: 0.006679623 LSB (no limit) | schematic, CDAC extracted |
| ff_hot_wcs | calibrate | calibration_cycles | met: 69 cycles (at most 80) | schematic, CDAC extracted |
| ff_hot_wcs | calibrate | trim_plates_calibrate | met: 0.003692011 V (at least -0.1) | schematic, CDAC extracted |
| ff_hot_wcs | calibrate | calibrated_offset_zero | met: 0.007596486 LSB (at least -0.5, at most 0.5) | schematic, CDAC extracted |

Table 2.2 gives the exit status of each run and the CPU time of its signoff process with the ngspice runs under it.

| Corner | Bench | Exit | CPU (s) |
|---|---|---|---|
| ss_cold_1v32 | sample | 0 | 20 |
| ss_cold_1v32 | comparator | 0 | 2 |
| ss_cold_1v32 | noise | 0 | 1 |
| ss_cold_1v32 | startup | 0 | 34 |
| ss_cold_1v32 | calibrate | 0 | 129 |
| ff_hot_1v08 | sample | 0 | 22 |
| ff_hot_1v08 | comparator | 0 | 2 |
| ff_hot_1v08 | noise | 0 | 1 |
| ff_hot_1v08 | startup | 0 | 37 |
| ff_hot_1v08 | calibrate | 0 | 107 |
| ss_cold_bcs | sample | 0 | 24 |
| ss_cold_bcs | comparator | 0 | 2 |
| ss_cold_bcs | noise | 0 | 1 |
| ss_cold_bcs | startup | 0 | 37 |
| ss_cold_bcs | calibrate | 0 | 109 |
| ff_hot_wcs | sample | 0 | 23 |
| ff_hot_wcs | comparator | 0 | 2 |
| ff_hot_wcs | noise | 0 | 1 |
| ff_hot_wcs | startup | 0 | 37 |
| ff_hot_wcs | calibrate | 0 | 107 |
<!-- end of crossings table -->

## 3 Cases outside the rows

Every block works at every crossing, and every row is met. The largest
voltage across the boosted nodes of the sampling switches' gate generators
(sample_device_stress) read 1.341 V at ss_cold_1v32 and 1.343 V at
ff_hot_wcs while the boost capacitors charged to the supply, against the
limit of 1.32 V. They now charge from a reservoir on vrefp (the design
notes, section 2.10), and the same row reads 1.151 V and 1.082 V there, with
1.068 V and 1.070 V at the two crossings with a 1.08 V supply.

An earlier run of the sampling cell read a top-plate settling error of
0.0037 mV at ss_cold_1v32, which signoff took for a figure printed in the
wrong unit, so it reported sample_top_reset as not measured. The sample bench
now lists top_settle_mv under as_printed.

## 4 Boundary ramp

The test port reads the boundary step through the same drivers, switches
and trim plates that the calibration uses, so an error that both share would
pass unseen. The boundary ramp reads the same step from the converter's own
code transitions instead. The command bench bench/boundary_ramp.py runs at
the typical corner through
`make boundary-ramp` (that is,
`signoff sim bench/crossings.toml boundary_ramp --corner tt --samples 0 --out build/boundary_ramp`)
in the following steps:

1. The calibrate bench's own test-port sequence and calibration run once, and
   give the trim code and the test-port readings before and after it.
2. With that trim code preloaded, nine levels in the middle of codes 28 to 36
   of an ideal converter locate codes 31 and 32.
3. A ramp of 16 levels per LSB (one LSB is 1.5625 mV differential) runs from
   the coarse level that read code 30 to the one that read code 33, split into
   three runs side by side. Each level is held for one conversion, as in the
   dc_levels bench.
4. model/ramp.py places each transition from the number of levels below it,
   takes the widths of codes 31 and 32 from the transitions, and gives the
   step error as the width of code 31 over that of code 32, less one.

The step error of the ramp is in units of the local LSB, as the test-port
reading is. Each transition is resolved to 1/16 LSB, so the ramp's step error
carries about 0.1 LSB of quantization. Table 4.1 gives the result of one run
(tt, no mismatch, the CDAC extracted from its drawn layout with the bridge
of 5.75 um, the other blocks from their schematics).

| Figure | Value |
|---|---|
| trim code found | 16 |
| width of code 31 | 0.8125 LSB |
| width of code 32 | 1.000 LSB |
| step error from the ramp | -0.188 LSB |
| step error from the test port, after calibration | -0.205 LSB |
| step error from the test port, at the reset code 16 | -0.205 LSB |
| ramp less test port | +0.018 LSB |

The ramp read 13 levels of code 30, 13 of code 31, 16 of code 32 and 7 of
code 33, with no code out of order. The two readings agree within the ramp's
resolution, so no error that the test port and the calibration share shows
at this corner. An earlier run on the drawn cell with a bridge of 5.73 um
found code 15 and read -0.375 LSB from the ramp against -0.395 LSB from the
test port, the case that set the bridge to 5.75 um (design notes, section
3.8).

Table 4.2 gives the CPU time of each ngspice run of the bench. Every run stays
under 10 minutes.

| Run | Simulated | CPU (s) |
|---|---|---|
| test port and calibration | 6 us | 139 |
| coarse levels | 10.2 us | 249 |
| ramp, part 1 (17 levels) | 18.2 us | 462 |
| ramp, part 2 (16 levels) | 17.2 us | 432 |
| ramp, part 3 (16 levels) | 17.2 us | 412 |

## 5 Floating trim plates near full scale

A deselected trim plate floats on y through its Ct, and its switch's off
NMOS sits near zero gate drive with up to 0.6 V across it at ff_hot. `make
trim-leakage` runs `signoff sim bench/crossings.toml trim_leakage --corner
ff_hot --samples 0`, which preloads the trim code 0, 16, 31 and 32 (the lowest
code, a quarter, the middle less one and the middle) and converts a level
0.95 of full scale above and one below mid-scale, saving every trim plate
and y on both sides. Over the bit cycles of each conversion every floating
plate is fitted to a + ratio * y + rate * t, and the rate over those cycles
times the plate's capacitance gives the charge it moves in LSB of the LSB
array. Table 5.1 gives the largest of these for each run (ff_hot, CDAC
extracted, other blocks schematic). Each run took about 60 s of CPU.

Table 5.1 Codes and the largest plate drift, ff_hot

| Trim code | Code at +0.95 FS | Drift (LSB) | Code at -0.95 FS | Drift (LSB) |
|---|---|---|---|---|
| 0 | 1004 | +0.083 | 20 | +0.003 |
| 16 | 1001 | +0.010 | 23 | +0.001 |
| 31 | 998 | +0.003 | 26 | +0.002 |
| 32 | 998 | +0.002 | 26 | +0.001 |

The largest drift, 9.4 mV/us on the 32 Ct plate of the P side at trim code
0 and +0.95 of full scale, moves 0.083 LSB, which agrees with the drift that
the agreement bench saw at code 0 (design notes, section 4.7). At the codes
that calibration reaches it stays under 0.01 LSB. The codes differ from one
trim code to the next by the boundary error of that code (E runs from
-10.1 LSB at code 0 to +0.18 LSB at code 32), not by the drift, so no code
moves and the off devices stay as drawn, with no row added.

## 6 Source impedance of the references

The whole-circuit benches feed each reference through 10 ohm with no
decoupling, and the macro holds none of its own. `make reference-sweep` runs
`signoff sim bench/crossings.toml reference_sweep --corner tt --samples 0`,
which puts 10, 100 and 300 ohm in series with both references, calibrates
after a reset as the dc_levels bench does and converts the eight full-mode
DC levels with that trim code. Table 6.1 gives the worst error after
removing the mid-scale offset (tt, CDAC extracted, other blocks schematic,
on the design with the standby mode).

Table 6.1 DC levels against the references' source impedance, tt

| Impedance | Trim code | Mid-scale offset | Worst error | Codes 1 LSB off |
|---|---|---|---|---|
| 10 ohm | 32 | +0.5 LSB | 0 LSB | none |
| 100 ohm | 32 | +0.5 LSB | 1 LSB | -0.7 V and -0.5 V |
| 300 ohm | 32 | +0.5 LSB | 1 LSB | +-0.7, +-0.5 and +-0.3 V |

At 300 ohm every error takes the sign of its level, a gain error from the
references' drop under the DAC's charge, which removing the mid-scale offset
leaves in place. At 100 ohm the two lowest negative levels read 1 LSB low.
The DC levels stay within 1 LSB up to 300 ohm, the largest impedance swept,
so the column needs no reference decoupling of its own for that row. Each
case took 450 s to 530 s of CPU for its two runs.
