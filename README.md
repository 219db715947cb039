# tapir-column

tapir-column is a 10-bit, 1 MS/s differential SAR ADC for a column-parallel
CMOS image sensor, one converter shared by a group of pixel columns, on IHP
SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). Each input
is sampled on the bottom plates of a split CDAC whose 5-bit MSB array is coupled
to a 5-bit LSB array through a bridge capacitor. After reset the converter
compares one MSB unit against the whole LSB array plus one LSB, in two binary
searches of opposite polarity with a majority of three decisions per trial,
averages the two results in E from a table of the drawn cell's trim steps,
and sets a 6-bit cap_cmim trim array on the LSB side before it converts any
pixel. The trim code leaves on six pins, so the sensor can store it and
load it back through trim_load. Full scale is
1.6 Vpp differential between the references of 0.2 V and 1.0 V, so one LSB is
1.5625 mV. The clock is 14 MHz and a conversion takes 14 cycles.

While no event is detected in the scene, the pin standby holds the converter
in an 8-bit standby mode. Bits 9 and 8 of both MSB arrays are parked on a
reference, bits 7 to 0 search the input over the same full scale, and the
preamplifier runs on a smaller tail, in the same 14-cycle frame. The analog
blocks then draw 0.609 of their full-mode power (power, tt, every block
extracted), against the 0.6 that the mode aims at.

Every analog block is drawn in Magic from the kit's generators. The sampling
switches and the drivers are split into an MSB half and an LSB half per side,
each beside its bit lines, for the column floorplan. The extracted netlists of
the positive-side CDAC, of the sampling and driver halves and of the
comparator stand for both sides in every whole-circuit bench.

## 1 Block diagram

```
                          vrefp vrefn                       vrefp vrefn
                             |    |                            |    |
 dac_n[10:6], park -> tapir_driver_msb (P)          tapir_driver_msb (N) <- dac_p[10:6], park
 dac_n[5:0]        -> tapir_driver_lsb (P)          tapir_driver_lsb (N) <- dac_p[5:0]
                             |  b_p                       b_n  |
 vin_p -> tapir_sample_msb (P), park ---+        +--- tapir_sample_msb (N), park <- vin_n
 vin_p -> tapir_sample_lsb (P) ---------+        +--------- tapir_sample_lsb (N) <- vin_n
          (bootstraps, top reset, vcm)  |        |
                                 tapir_cdac (P) tapir_cdac (N) <- trim[5:0]
                                   x_p  y_p        x_n  y_n
                                    |               |
                                    +--> tapir_comparator --> comp --> tapir_ctrl (SystemVerilog)
                                         (pre_en, pre_low)            (standby in; park, pre_low, mode8 out)
```

The cells are hand-written SPICE under `spice/`, and the Magic scripts
`layout/tapir_cdac.tcl`, `layout/tapir_sample.tcl`, `layout/tapir_driver.tcl`
and `layout/tapir_comparator.tcl` draw them. The table below lists them.

| Cell | Contents |
|---|---|
| tapir_sample_msb | bootstraps of bits 9 and 8 (held off by park) and of bits 7 to 5, the x top-plate reset with its own bootstrap, half the vcm generator, a share of the boost rail and of the vcm decoupling |
| tapir_sample_lsb | bootstrap of bits 4 to 0 and e, the y top-plate reset with its own bootstrap, a share of the boost rail and of the vcm decoupling |
| tapir_cdac | MSB array 16 8 4 2 1 Cu on x, bridge, LSB array 16 8 4 2 1 Cu and the extra unit on y, trim array 32 16 8 4 2 1 Ct with its plate switches |
| tapir_driver_msb | tri-state inverters of bits 9 to 5 between vrefp and vrefn, bits 9 and 8 on while park is high |
| tapir_driver_lsb | tri-state inverters of bits 4 to 0 and e between vrefp and vrefn |
| tapir_comparator | rsil-loaded NMOS preamplifier whose tail pre_en switches and pre_low lowers, beta-multiplier bias with start-up, StrongARM latch, SR latch |
| tapir_core | top level of the cells, with kit inverters for the controller's outputs, and tapir_adc with the controller in d_cosim |

The controller `rtl/tapir_ctrl.sv` runs in ngspice through d_cosim and a
Verilator library that `make cosim` builds with `ngspice vlnggen`.

## 2 Results

The datasheet `doc/datasheet.md` gathers every row of the specification with
its source, the model's plots, power, area and the planted faults. The
figures below come from the whole CI run of 64 min 10 s in section 4,
`signoff run signoff/tapir.toml` in a clean clone, at the design as
committed. Every whole-circuit bench simulates the CDAC, the sampling and
driver halves of both sides and the comparator from the netlists extracted
from their drawn layouts, and the kit's logic cells from their schematics.
Such a row is marked extracted in the Source column. signoff words it as met
on the schematic, because not every cell is extracted, and its notes list
the cells that were simulated from their schematics. The sample bench holds
the extracted halves and drivers with a lumped CDAC, and the comparator's
block benches (noise, comparator, first_decision) hold the extracted
comparator alone. The model rows come from the behavioural model in
`model/`, whose nominal CDAC is the extracted cell at the same corner with
the loads of the sampling halves and the comparator on x and y, read from
the charge of a small step after a top-plate release. Rows under a limit of
the specification come first, then the project's own rows. A row over
samples gives the sigma or the range of its seeds.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| boundary_calibrated | within ±0.5 LSB | +0.109 LSB | -0.076 LSB | -0.056 LSB | extracted | calibrate |
| boundary_calibrated_mismatch | within ±0.5 LSB | -0.026 LSB to +0.111 LSB, 6 seeds |  |  | extracted | calibrate |
| boundary_calibrated_mismatch_corners | within ±0.5 LSB |  | -0.106 LSB to +0.216 LSB, 6 seeds | -0.138 LSB to +0.118 LSB, 6 seeds | extracted | calibrate |
| boundary_raw | reported | +0.449 LSB | +0.268 LSB | +0.674 LSB | extracted | calibrate |
| calibration_cycles | at most 80 cycles | 69 | 69 | 69 | extracted | calibrate |
| dc_levels | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | extracted | dc_levels |
| midscale_offset | reported | +0.884 LSB sigma, 8 seeds |  |  | extracted | offset |
| conversion_tt | at least 56 dB | 62.42 dB |  |  | extracted | convert |
| conversion_corners | at most 2 LSB | +0.516 LSB | +0.587 LSB | +0.459 LSB | extracted | convert |
| comparator_noise | at most 0.4 mV | 0.124 mV | 0.130 mV | 0.127 mV | extracted comparator | noise |
| comparator_noise_stretch | at most 0.25 mV, stretch | 0.124 mV | 0.130 mV | 0.127 mV | extracted comparator | noise |
| power | at most 120 uW | 41.12 uW |  |  | extracted | power |
| model_sndr | at least 56 dB | 59.39 dB | 59.29 dB | 59.10 dB | model | model |
| model_sndr_stretch | at least 58 dB, stretch | 59.39 dB | 59.29 dB | 59.10 dB | model | model |
| model_inl | at most 1 LSB | +0.500 LSB | +0.500 LSB | +0.578 LSB | model | model |
| model_agreement | at most 0.25 LSB | +0.078 LSB | +0.085 LSB | +0.126 LSB | model against extracted | agreement |
| controller_bench | at most 0 checks | 0 |  |  | logic | controller |
| controller_reset | at most 0 outputs | 0 |  |  | logic (Icarus) | reset_test |
| flow_violations | at most 0 violations | 0 |  |  | routed | flow |
| flow_setup_slack | at least 0 ns | 3.517 ns |  |  | routed | flow |
| flow_hold_slack | at least 0 ns | 0.161 ns |  |  | routed | flow |
| controller_power | reported | 31.16 uW |  |  | routed | flow |
| bias_startup | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | schematic | startup |
| controller_power_standby | reported | 30.09 uW |  |  | routed | flow |
| controller_power_calibration | reported | 93.79 uW |  |  | routed | flow |
| trim_plates_calibrate | at least -0.1 V | 0.010 V | 0.010 V | 0.010 V | extracted | calibrate |
| trim_plates_convert | at least -0.1 V | 0.010 V | 0.010 V | 0.010 V | extracted | convert |
| calibrate_case33_code | 33 | 32 (not met, listed) |  |  | extracted | calibrate_33 |
| calibrate_case33_step | within ±0.5 LSB | -0.120 LSB |  |  | extracted | calibrate_33 |
| calibrate_case34_code | 34 | 34 |  |  | extracted | calibrate_34 |
| calibrate_case34_step | within ±0.5 LSB | +0.119 LSB |  |  | extracted | calibrate_34 |
| calibrate_bridge_step | within ±0.5 LSB | -0.002 LSB |  |  | extracted | calibrate_bridge |
| calibrate_bridge_raw | reported | -1.986 LSB |  |  | extracted | calibrate_bridge |
| bias_startup_level | 0.8 to 1.2 | 1.00 | 1.00 | 1.00 | schematic | startup |
| comparator_decisions | at most 0 decisions | 0 | 0 | 0 | extracted comparator | comparator |
| comparator_first_decision | at most 0 decisions | 0 | 1 (not met) | 0 | extracted comparator | first_decision |
| comparator_noise_standby | at most 0.3 mV | 0.226 mV | 0.259 mV | 0.213 mV | extracted comparator | noise |
| midscale_code | within ±1 LSB | 0 LSB | 0 LSB | 0 LSB | extracted | dc_levels |
| cosim_order | at most 0 words | 0 |  |  | logic | cosim_order |
| sample_tracking | at most 0.2 mV | 0.0193 mV | 0.0407 mV | 0.00895 mV | extracted halves | sample |
| sample_top_reset | at most 0.2 mV | 0.0492 mV | 0.146 mV | 0.120 mV | extracted halves | sample |
| sample_order | at least 0.2 ns | 0.57 ns | 0.98 ns | 0.40 ns | extracted halves | sample |
| sample_gate_drive | at most 1.32 V | 0.955 V | 0.955 V | 0.921 V | extracted halves | sample |
| sample_device_stress (boosted nodes of the gate generators) | at most 1.32 V | 1.170 V | 1.231 V | 1.107 V | extracted halves | sample |
| standby_park_current | at most 10 nA | 0.0307 nA | 7.30e-06 nA | 7.20 nA | extracted halves | sample |
| standby_park_plates | at most 0.1 mV | 0.0509 mV | 0.0578 mV | 0.0566 mV | extracted halves | sample |
| top_plate_switch_stress | at most 1.32 V | 1.135 V | 1.120 V | 1.147 V | extracted halves | sample |
| trim_switch_stress | at most 1.32 V | 1.218 V | 1.203 V | 1.405 V (not met) | extracted | dc_levels |
| sample_measures | at most 0 measures | 0 | 0 | 0 | extracted halves | sample |
| calibrated_offset_m3 | within ±0.5 LSB | +0.109 LSB | -0.076 LSB |  | extracted | calibrate_offset |
| calibrated_offset_m2 | within ±0.5 LSB | +0.110 LSB | -0.076 LSB |  | extracted | calibrate_offset |
| calibrated_offset_zero | within ±0.5 LSB | +0.109 LSB | -0.076 LSB |  | extracted | calibrate |
| calibrated_offset_p2 | within ±0.5 LSB | +0.110 LSB | -0.076 LSB |  | extracted | calibrate_offset |
| calibrated_offset_p3 | within ±0.5 LSB | +0.110 LSB | -0.076 LSB |  | extracted | calibrate_offset |
| calibration_yield | at most 0.1 % | 0 of 100 000 | 0 of 100 000 | 0 of 100 000 | model | model |
| calibration_yield_sigma | reported | 0 of 100 000 | 0 of 100 000 | 0 of 100 000 | model | model |
| overrange_codes | at most 0 codes | 0 | 0 | 0 | extracted | dc_levels |
| overrange_recovery | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | extracted | dc_levels |
| reset_recovery | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | extracted | dc_levels |
| standby_dc_levels | at most 4 LSB | 4 LSB | 4 LSB | 4 LSB | extracted | dc_levels |
| standby_switch | at most 0 conversions | 0 | 0 | 0 | extracted | dc_levels |
| standby_power_ratio | at most 0.6 | 0.609 (not met) |  |  | extracted | power |
| model_standby_sndr | at least 47 dB | 47.52 dB | 47.35 dB | 47.47 dB | model | model |
| model_standby_inl | reported | +0.348 LSB | +0.270 LSB | +0.297 LSB | model | model |

conversion_tt is held at the typical corner only. The convert bench
takes the trim code of the corner's one calibration from reset, the
dc_levels bench's reset run, converts the sine in two runs of 16 with that
code preloaded, and fits one sine to the 32 codes. A transient holds no device noise, so these codes are noiseless, and
with quantization alone an ideal 10-bit converter gives 61.5 dB at
-0.5 dBFS. conversion_tt therefore shows that the loop converts right, to
about 1 dB, and nothing finer. The dynamic range with mismatch, kT/C and
comparator noise is held by the model rows. The figure `doc/convert_tt.png`,
written by `bench/plot_convert.py` from the convert run at tt, shows the
codes against the fitted sine. calibrate_bridge draws both bridges 4.7 fF
large (the case `tests/cases/bridge_plus_4p7f.spice`), and calibrate_33 and
calibrate_34 add 1.10 fF and 1.56 fF across both bridges so that calibration
ends on codes 33 and 34 (design notes, section 6.6); with the extracted
comparator's offset calibrate_33 ends on 32, 0.120 LSB from the boundary,
and its code row is a listed miss (design notes, section 6.11). calibrate_offset puts a
source of plus or minus 2 and 3 times the largest offset sigma of the model
bench in series with the comparator's positive input and calibrates from
reset, and the case without a source is the calibrate bench. The model takes
the worst of 100 seeded mismatch draws, each calibrated by the controller's
own sequence, and the calibration yield counts 100 000 seeded calibrations
at the measured offset sigma and at its upper 95 % bound (1.84, 1.84 and
1.78 mV at tt, ss_cold and ff_hot) at every corner, whose worst residuals
are 0.50, 0.40 and 0.38 LSB. The flow rows come from the stock
OpenROAD-flow-scripts run of `flow/run_flow.py`, timed at the slow and fast
Liberty corners with a 5 % derate, so they are held at tt only, as are the
Icarus reset test and the controller bench.

The whole converter's raw boundary error sits about 0.29 LSB above the drawn
CDAC's own (+0.449 against +0.162 LSB at tt), because the drawn sampling
halves' wiring adds to y. Calibration takes it out (boundary_calibrated).
The comparator's offset and hysteresis come from one extracted comparator
on its own deck, with a ramp that rises and then falls, so the mean of the
two trip points is the offset and their difference the hysteresis, over 32
seeds at every corner, in its own configuration (section 3.4). The model
takes the offset at the top plates from its own 32 seeds of the same
extracted comparator at each corner: 1.38, 1.38 and 1.34 mV at tt, ss_cold
and ff_hot (model). midscale_offset keeps its 8 seeds on the offset bench.

## 3 Drawn blocks

Every analog block is drawn by its own Magic script under `layout/` from the
kit's device generators, and each has a configuration of kind analog in
`signoff/` with DRC, LVS, extraction and its rows on the block alone. The
converter's benches in `signoff/tapir.toml` simulate every one of them from
its extracted netlist; the blocks are not yet placed into one column
(section 3.5). The figures of this section come from the whole CI run of 64
min 10 s in section 4, block by block, with the layout rules of `make
rules`.

### 3.1 CDAC

The positive-side tapir_cdac is drawn by `layout/tapir_cdac.tcl` in Magic from
the kit's generators (sg13g2::cap_cmim for every capacitor, the kit's fet
generator for the trim switches). The cell is a strip 51.5 um wide and 258.1 um
tall (13 294 um2). From the top it holds the MSB array on a 5 by 7 grid, the
bridge, the LSB array on a 4 by 8 grid, the trim array on a 7 by 9 grid at
5.1 um pitch with the 32 units of bit 5 on the outer columns, and two rows of
trim switches, bit 5's above the other five. Each array is closed by a ring of
dummy units tied to vss, and every bit is spread about its array's centre.
Top plates are joined on TopMetal2 and bit lines leave on Metal3 and Metal4 on
the side away from the other array. The ports sit on the edges that face the
sampling and driver halves, so the N-side cell is the same cell mirrored. The
picture `doc/tapir_cdac.png` is rendered from the GDS by
`layout/plot_layout.py`.

![tapir_cdac](doc/tapir_cdac.png)

The east 9.6 um of the cell hold a feed-through channel from the bottom edge
to the top edge for the lines and rails that pass the CDAC in the column: a
Metal4 vss plane over the lines ft0 to ft34 and the rails, with a vss shield
line on Metal1 and Metal2 west of the lines. Each channel line and rail is one
port with a label at both edges, and the schematic lists them as ports that
meet no device. The table below gives every port's centre in um from the
cell's origin, on the top edge (y = 258.1) or the bottom edge (y = 0).

| Port | Edge | Layer | x (um) |
|---|---|---|---|
| x | top | TopMetal2, 2.1 um | 3.6 |
| b9, b8, b7, b6, b5 | top | Metal4 | 7.1, 14.1, 21.1, 28.1, 35.1 |
| y | bottom | TopMetal2, 3.0 um | 46.8 |
| b4, b3, b2, b1, b0, be | bottom | Metal4 | 6.0, 13.0, 20.0, 27.0, 34.0, 41.0 |
| trim5, trim4, trim3, trim2, trim1, trim0 | bottom | Metal4 | 8.6, 2.0, 33.2, 25.4, 9.8, 17.6 |
| top_rst | bottom | Metal4 | 0.5 |
| vss | both | Metal4 plane | 42.0 to 51.6 |
| vcm, vdd, vrefp, vrefn, vin | both | Metal3, 1.0 um | 42.7, 44.1, 45.5, 46.9, 48.3 |
| ft0 to ft14 | both | Metal1 | 45.00 + 0.42 n |
| ft15 to ft29 | both | Metal2 | 45.21 + 0.42 (n - 15) |
| ft30 to ft34 | both | Metal3 | 49.25 + 0.45 (n - 30) |

The next table gives the figures of the drawn cell from `time signoff run
signoff/cdac.toml` (DRC, LVS and extraction by signoff, the bench cdac_trim on
the extracted cell with the top-plate reset switches of the sampling halves on x and
y) and of `make rules` (the project's own measurement). C_xy is the x-to-y
capacitance of the netlist with the bridge left out, plus the coupling that a
1.2 V step of every channel line and rail at once puts on x and on y, the
larger of trim codes 0 and 32.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DRC, kit's KLayout deck | 0 errors | | |
| LVS | 175 devices and 61 ports match | | |
| C_xy with the channel stepped (limit 1 fF) | 0.759 fF | 0.759 fF | 0.759 fF |
| C_xy of the netlist alone, channel to x, channel to y | 0.759, 0.000, 0.000 fF | 0.759, 0.000, 0.000 fF | 0.759, 0.000, 0.000 fF |
| E at trim codes 0, 16, 32, 48, 63 (LSB) | -10.03, -4.05, +0.16, +3.59, +5.92 | -10.37, -4.30, -0.01, +3.46, +5.84 | -9.63, -3.76, +0.37, +3.74, +6.02 |
| smallest and largest trim step (LSB) | 0.113, 0.496 | 0.117, 0.498 | 0.109, 0.492 |
| cdac_untrimmed, E at code 32 (LSB) | +0.162 | -0.012 | +0.367 |
| cdac_trimmed, E at the bench's best code (LSB) | +0.162 (32) | -0.012 (32) | +0.021 (31) |
| weight of bit 9, bit 4, bit 0 (MSB units) | 15.986, 0.4972, 0.03117 | 15.987, 0.4999, 0.03133 | 15.985, 0.4939, 0.03097 |
| LU.b, farthest N+ from a substrate tie (limit 20 um) | 6.53 um | | |
| wide-metal spacing on Metal1 to Metal5 and TopMetal2 | 0 violations | | |

The bridge is 6.18 um, which puts E = 0 between codes 31 and 32 at tt
(E(31) = -0.185 LSB). The whole configuration run, with the planted fault
layout_strap caught by LVS, took 125 CPU seconds. The design notes
(section 3) give the reasons for each change.

### 3.2 Driver halves

`layout/tapir_driver.tcl` draws both driver halves, each 49.0 um wide and
18.65 um tall, one tri-state inverter a bit line on the 7 um pitch of the
bit lines, between reference rails of 2 um Metal3. The weak enable ramp,
en_ramp, runs on a short track of its own and drives the enb inverter and,
in the MSB half, the park gate, so that every driver turns on hard at the
ramp's midpoint. Bits 9 and 4, the 16 Cu bits, take two 4u/2u pairs side by
side about their plate riser. The settling rows put the largest bit's plate
on 16 cap_cmim units with the line's extracted capacitance and time it from
the enable to within 0.25 LSB of its final value, the worse of a rising and
a falling step, against a quarter cycle (17.86 ns).

| Figure (signoff/driver.toml) | tt | ss_cold | ff_hot |
|---|---|---|---|
| DRC, LVS | 0 errors, match | | |
| driver_lsb_settle, bit 4 (limit 17.86 ns) | 8.22 ns | 12.58 ns | 6.73 ns |
| driver_msb_settle, bit 9 (limit 17.86 ns) | 8.19 ns | 11.99 ns | 6.67 ns |
| planted fault park_enable | caught by LVS | | |

![tapir_driver_msb](doc/tapir_driver_msb.png)

### 3.3 Sampling halves

`layout/tapir_sample.tcl` draws both sampling halves, 51.8 um wide, the LSB
half 56.9 um and the MSB half 63.8 um tall. Each half is four device rows
with a gate channel and a source-drain channel, one Metal3 track a net and
Metal4 risers, under the MIM capacitors of the bootstraps, the boost rail's
reservoir and the vcm decoupling on Metal5 and TopMetal1. The switch drains
leave the top edge on Metal2 at the 7 um pitch of the bit lines. Each
top-plate reset and its generator sit at the west end under the riser of x
or y, so the main boosted gate lines stay more than 5 um from the top plate
(0.002 fF from the bits 9 and 8 gate line to x in the extraction). One
bootstrap serves bits 4 to 0 and e, one bits 9 and 8 (held off by park), one
bits 7 to 5, and one each top-plate reset.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DRC, LVS, both halves | 0 errors, match | | |
| LU.b, farthest N+ from a substrate tie (limit 20 um), LSB and MSB half (`make rules`) | 11.74 um, 8.07 um | | |
| wide-metal spacing on Metal1 to Metal5 and TopMetal2, both halves (`make rules`) | 0 violations, closest 0.600 um (M5.f, limit 0.6 um) | | |
| sample_lsb_tracking, 0.8 V step either way (limit 0.2 mV) | 0.00005 mV | 0.00004 mV | 0.0024 mV |
| sample_lsb_device_stress, boosted nodes of the gate generators (limit 1.32 V) | 1.142 V | 1.208 V | 1.114 V |
| sample_msb_tracking (limit 0.2 mV) | 0.00009 mV | 0.00006 mV | 0.0050 mV |
| sample_msb_device_stress, boosted nodes of the gate generators (limit 1.32 V) | 1.157 V | 1.222 V | 1.124 V |

![tapir_sample_msb](doc/tapir_sample_msb.png)

### 3.4 Comparator

`layout/tapir_comparator.tcl` draws tapir_comparator, 51.8 um wide and
167.3 um tall (8 666 um2), most of it the rsil loads of the preamplifier. The
input pair is a common-centroid quad with dummies, the latch is mirrored
about the cell's vertical axis with its arm stubs of equal length, the rsil
loads are segments of equal length side by side, the preamplifier outputs
run as a pair of equal length, and the inputs are shielded from the latch
clock. The output stage sets each side of the SR latch through a NAND of its
own arm, inverted, and the other arm, so both sides are never set at once
(design review D5). The offset rows take the mean of the rising and falling
trip points of a slow ramp over 32 fixed seeds a corner, and the same ramp
counts pulses of comp shorter than 1 ns.

| Figure (signoff/comparator.toml) | tt | ss_cold | ff_hot |
|---|---|---|---|
| DRC, LVS | 0 errors, match | | |
| comparator_offset_sigma (limit 1.6 mV) | 0.965 mV, 32 seeds | 1.036 mV, 32 seeds | 0.935 mV, 32 seeds |
| comparator_offset_nominal, no mismatch | -0.10 mV | -0.15 mV | -0.10 mV |
| comparator_hysteresis, reported | -0.1 to 0 mV | -0.1 to 0 mV | 0 to 0.1 mV |
| comparator_short_pulses (limit 0) | 0, 32 seeds | 0, 32 seeds | 0, 32 seeds |
| comparator_noise, full tail (limit 0.4 mV) | 0.124 mV | 0.130 mV | 0.127 mV |
| comparator_noise_standby (0.3 mV) | 0.226 mV | 0.259 mV | 0.213 mV |

The ramp holds the time step under 20 ps from 0.2 to 2.3 ns after each
falling clock edge, because a close decision at ss_cold still regenerates
1.9 ns after the edge (design notes, section 7.2). The same cell, deck and
seeds give the converter's comparator offset and hysteresis, and the
converter's benches simulate this extraction.

![tapir_comparator](doc/tapir_comparator.png)

### 3.5 Column

The blocks are not yet placed into the column. From the top, the column
would stack the blocks below, on the plan of the architecture's column
floorplan. The controller has not been flowed to a core of the column's
width, so its height is an estimate from its cell area.

| Block | Height | Source |
|---|---|---|
| tapir_sample_lsb and tapir_driver_lsb, N side | 56.9 + 18.7 um | drawn |
| tapir_cdac, N side, MSB array at the bottom | 258.1 um | drawn |
| tapir_sample_msb and tapir_driver_msb, N side | 63.8 + 18.7 um | drawn |
| tapir_comparator | 167.3 um | drawn |
| tapir_sample_msb and tapir_driver_msb, P side | 63.8 + 18.7 um | drawn |
| tapir_cdac, P side, MSB array at the top | 258.1 um | drawn |
| tapir_sample_lsb and tapir_driver_lsb, P side | 56.9 + 18.7 um | drawn |
| analog blocks together | 1 000 um | sum of the drawn cells |
| tapir_ctrl | about 340 um | 7 477 um2 of cells at 42 % utilization over 52 um, estimate |

The plan's assembly script, which would place these blocks, strap them and
extract the column as one, is not written yet; it stands in
`signoff/pending` as column_assembly.

## 4 Run time

The last whole run of `.ci/run` in a fresh clone with an empty HOME, on the
design as committed, took 98 min 20 s on 8 cores and 763.5 CPU-minutes (760.0
user and 3.5 system, from `time`), and ended in SIGNOFF OPEN: every block
configuration gave SIGNOFF PASS, the converter's met 50 of its 54 rows with
the other four in `signoff/pending`, and all six planted faults were caught.
The run before it, on the same circuits with the configurations one after
another, took 137 min 33 s and 875.4 CPU-minutes, 31 minutes of it the
planted faults, past the 120 minutes in which a run lands; runs of the same
benches had taken 64 min 10 s and 411.9 CPU-minutes on a faster machine
(design notes, section 7.3). Since then the model's comparator ramps and
top-plate reset runs are stored for the planted faults' copy of the tree
(the faults took 167 s in place of 1 862 s), the configurations run side by
side, and the startup deck holds its short steps only over the first 100 ns
of a run. The machine ran 7.8 cores on average to the end, so the run is
bound by its CPU time, which is more than four times the budget of 180
CPU-minutes and more than three times the aim of 30 minutes on 8 cores.

The table below gives the summed time of the runs of each bench in that run,
from the file times of their folders. Two configurations ran side by side
and the command benches run their own ngspice runs side by side, so about
16 processes shared the 8 cores and these sums are about twice the CPU time
of the same runs; the command benches print the CPU time of their ngspice
runs (last column).

| Configuration, bench | Runs | Time | ngspice CPU |
|---|---|---|---|
| tapir, calibrate | 3 corners and 18 mismatch samples | 15 099 s | |
| comparator, comparator_offset on the extracted cell | 32 seeds and the nominal at 3 corners | 14 375 s | |
| tapir, dc_levels | 3 corners, 2 runs each | 11 984 s | 5 337 s |
| tapir, convert | 3 corners, 2 runs each | 10 958 s | 4 886 s |
| tapir, model | 3 corners, with 32 seeded comparator ramps each | 10 729 s | |
| tapir, calibrate_offset | 2 corners, 4 runs each | 4 145 s | |
| tapir, offset | 8 seeds | 2 610 s | |
| tapir, the reset runs that dc_levels and convert share | 3 corners | 2 264 s | 1 542 s |
| tapir, agreement | 3 corners | 1 520 s | |
| tapir, power | 1 | 1 333 s | |
| tapir, calibrate_33, calibrate_34, calibrate_bridge | 1 each | 734 s, 738 s, 740 s | |
| tapir, planted faults cdac_unit, standby_park, comparator_tail | 1 each | 453 s, 247 s, 185 s | |
| tapir, noise, sample, first_decision, comparator, startup, cosim_order | | under 400 s each | |
| cdac, driver, sample_lsb, sample_msb, and comparator_noise | | under 500 s each | |

The whole-converter runs take most of it: about 440 us of simulated time,
at about 160 s of CPU a calibrate run of 6.22 us on an idle core of the
faster machine and 521 s on this one, nearly all of it the PSP evaluation of
about 760 transistors at each of some 46 000 iterations (design notes,
section 7.2). Every calibrate run, mismatch seed and case calibrates from
reset. A clock cycle of calibration takes about 118 time points, and one
held in reset about 68, 60 of them in the 2.5 ns after its two edges (the
calibrate deck at tt, its first microsecond). The lone comparator's ramps,
about 360 time points a clock cycle under their forced steps, take nearly a
third of the summed time above. A looser truncation tolerance (xtrtol=7) took 30 % fewer
iterations but stopped 16 runs of a whole run on 'timestep too small', so it
was not kept (design notes, section 7.3). The
budget is not met, and no row, sample, corner or conversion was dropped or
eased to approach it; the miss stands in `signoff/pending` as ci_run_time.

## 5 Use

The tools are the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Verilator,
Icarus Verilog, Magic, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD,
Yosys and KLayout, Python 3 with the packages of `requirements.txt` (the
klayout module among them), and the sign-off command `signoff`, which judges
every row of the specification from the benches of `signoff/tapir.toml` and
each drawn block from its own configuration (`signoff/cdac.toml`,
`signoff/comparator.toml`, `signoff/driver.toml`, `signoff/sample_lsb.toml`
and `signoff/sample_msb.toml`). Only a last line of SIGNOFF PASS from `signoff run`
is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`.

The command below converts a 200 kHz sine at the typical corner, five
conversions in the full mode and five in standby, with the trim code nearest
E = 0 in the committed table loaded through trim_load, and writes
`build/demo/demo_tt.png`. The SNDR in its titles is that of noiseless
transient codes from a three-parameter fit to five samples, so it shows that
both modes convert and nothing finer.

    make demo

The command below is the test that CI runs. It builds the controller library,
the controller testbench and every drawn block from source, runs the unit tests,
prints the rsil table, measures LU.b and the wide-metal spacing on every
drawn block, then runs `signoff run` whole on each configuration in `signoff/`,
all side by side, prints their logs in turn (under `build/signoff_logs/`) and
prints `signoff/pending`. Block runs that a planted fault cannot change, the
model's comparator ramps and top-plate reset run, are kept under
`build/stored_runs/` for the fault's copy of the tree.

    make test

The commands below draw every block into `build/layout*/`, measure the two
rules on each GDS, and render the pictures in `doc/` from them.

    make layout
    make rules
    make layout-plot

The command below prints the squares and an estimate of the drawn area of
every rsil resistor, cell by cell, from the kit's rsil rules.

    make rsil

The four commands below run outside CI, and their results are recorded in
`doc/crossings.md`. The first runs the shortest bench of each block and
calibrate at four crossings of process, supply, temperature and passives. The
second converts a fine ramp across codes 31 to 33 at the typical corner and
reads the boundary step from the code transitions beside the test port. The
third converts levels near plus and minus 0.95 of full scale at ff_hot with
the trim preloaded at 0, 16, 31 and 32 and fits the drift of every floating
trim plate. The fourth converts the eight full-mode DC levels at tt with 10,
100 and 300 ohm in series with each reference, each after its own
calibration.

    make crossings
    make boundary-ramp
    make trim-leakage
    make reference-sweep

The command below runs the lone comparator at tt with one device group
mismatched at a time, and its result is recorded in the design notes
(section 2.15).

    make offset-terms

The first command below runs the model at the typical corner and writes
`doc/model_inl.png` and `doc/model_spectrum.png` from it. The second runs the
model with the comparator noise forced to 0.4 mV at ss_cold and ff_hot, as a
margin check of the noise budget, and runs outside CI.

    make model-plots
    make model-noise

The commands below run the controller's reset test in Icarus and the stock
OpenROAD flow of the controller on their own.

    make reset-test
    make flow
