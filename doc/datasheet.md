# tapir-column datasheet

tapir-column is a 10-bit, 1 MS/s differential SAR ADC for a column-parallel
CMOS image sensor, where one converter serves a group of pixel columns. It is
built on IHP SG13G2 with sg13_lv devices at 1.2 V. Each input is sampled on the
bottom plates of a split CDAC, in which a 5-bit MSB array is coupled to a 5-bit
LSB array through a bridge capacitor. The weight of the LSB array rests on the
bridge and on the parasitic of the LSB side's top plate, so after reset the
converter compares one MSB unit against the whole LSB array plus one LSB in
two searches of opposite polarity, averages them in E from a table of the
drawn cell's trim steps, and sets a 6-bit cap_cmim trim array on the LSB side
before it converts any pixel.

While no event is detected in the scene, the pin standby holds the converter
in an 8-bit standby mode that parks bits 9 and 8 of the MSB array and runs
the preamplifier on a smaller tail, in the same 14-cycle frame (section 3.4).

Every analog cell is hand-written SPICE and drawn in Magic from the kit's
generators. The sampling switches and the drivers are split into an MSB half
and an LSB half per side, each beside its bit lines. The extracted netlists of
the positive-side CDAC, of the sampling and driver halves and of the
comparator stand for both sides in all whole-circuit runs (section 7). The controller is
SystemVerilog and runs in ngspice through d_cosim.

Every row of the specification is met in the whole CI run named in section
4. The column's assembly, the stress of the CDAC's trim switches and of
logic devices in the sampling halves, the standby power ratio and the full
mode's power against the 40 uW that the design aims at, and one planted
calibration case stand in `signoff/pending` (section 10), so the run ends in
SIGNOFF OPEN.

## 1 Design

### 1.1 Block diagram

The diagram below shows the cells and their main nets. The P-side drivers
take dac_n and the N-side drivers dac_p, because each driver stage inverts.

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
```

Table 1.1 lists the cells.

| Cell             | Contents                                                                                                                                                   |
|------------------|------------------------------------------------------------------------------------------------------------------------------------------------------------|
| tapir_sample_msb | bootstraps of bits 9 and 8 (held off by park) and of bits 7 to 5, the x top-plate reset with its own bootstrap, half the vcm generator, shares of the boost rail and the vcm decoupling |
| tapir_sample_lsb | bootstrap of bits 4 to 0 and e, the y top-plate reset with its own bootstrap, shares of the boost rail and the vcm decoupling                              |
| tapir_cdac       | MSB array 16 8 4 2 1 Cu on x, bridge from x to y, LSB array 16 8 4 2 1 Cu and the extra unit e on y, trim array 32 16 8 4 2 1 Ct on y with its plate switches |
| tapir_driver_msb | tri-state inverters of bits 9 to 5 between vrefp and vrefn, off while track is high, bits 9 and 8 on while park is high                                    |
| tapir_driver_lsb | tri-state inverters of bits 4 to 0 and e between vrefp and vrefn, off while track is high                                                                  |
| tapir_comparator | rsil-loaded NMOS preamplifier with its tail switched by pre_en and lowered by pre_low, beta-multiplier bias with start-up, StrongARM latch, SR latch       |
| tapir_ctrl       | successive approximation in both modes, calibration searches, fit in E over the trim table, DAC test access, clock gates                                  |
| tapir_core       | the analog cells of both sides, with kit cells that stand for the controller's output drivers                                                              |
| tapir_adc        | tapir_core with tapir_ctrl in d_cosim                                                                                                                      |

Bit 9 is the 16 Cu capacitor of the MSB array and bit 5 its single unit. Bits 4
to 0 form the LSB array. A trim capacitor that is selected has its bottom plate
held at vcm, and one that is deselected floats during a conversion. Both are
returned to vcm while top_rst is high, so a floating plate does not start from
ground.

### 1.2 Main characteristics

Table 1.2 gives the operating conditions and the design values of the
converter.

| Parameter          | Value                                               |
|--------------------|-----------------------------------------------------|
| Resolution         | 10 bits                                             |
| Sample rate        | 1 MS/s                                              |
| Clock              | 14 MHz, 14 cycles a conversion                      |
| References         | vrefn 0.2 V, vrefp 1.0 V                            |
| Full scale         | 1.6 Vpp differential, so 1 LSB is 1.5625 mV         |
| Input common mode  | 0.6 V, midway between the references                |
| Output             | offset binary, rising with vin_p - vin_n            |
| Supply             | 1.08 V to 1.32 V, 1.2 V nominal                     |
| Temperature        | -20 C to 85 C                                       |
| Calibration        | 69 clock cycles from reset release (section 3.2)    |
| Standby mode       | 8 bits, same frame and full scale (section 3.4)     |
| Drawn CDAC, a side | 51.5 um by 258.1 um, within a column group 52 um wide |

## 2 Pins

Table 2.1 gives the pins of tapir_adc, the converter with its controller.

| Pin          | Direction | Function                                                                                   |
|--------------|-----------|--------------------------------------------------------------------------------------------|
| vin_p, vin_n | in        | differential input, tracked on the bottom plates and sampled at the start of cycle 2       |
| vrefp, vrefn | in        | references, 1.0 V and 0.2 V                                                                |
| clk          | in        | 14 MHz clock, buffered by a kit sg13g2_buf_2 that drives the comparator and the controller |
| rst_n        | in        | reset, asserted low, asynchronous, released synchronously to clk                           |
| trim_load    | in        | at the first rising edge after reset release, loads ti5 to ti0 and skips calibration       |
| ti5 to ti0   | in        | trim code to load (trim_in)                                                                |
| standby      | in        | 8-bit standby for the conversions that follow, sampled where track rises (section 3.4)      |
| test_en      | in        | DAC test access: drivers on, track low, comparator off                                     |
| test_top     | in        | top_rst while test_en is high                                                              |
| td10 to td0  | in        | P-side bottom-plate code while test_en is high, bits 9 to 0 on td10 to td1 and e on td0    |
| q9 to q0     | out       | result (data), offset binary                                                               |
| valid        | out       | high for one cycle when q9 to q0 take a new result                                         |
| mode8        | out       | the result on q9 to q0 was made in standby, registered with valid                          |
| cal_done     | out       | high from the end of calibration, or from a trim load, until the next reset                |
| to5 to to0   | out       | trim code in use, for the sensor to store and load back with trim_load                     |
| vdd, vss     | supply    | 1.2 V supply and ground                                                                    |

Table 2.2 gives the ports of the controller tapir_ctrl.

| Port                        | Direction | Width    | Function                                                 | In reset |
|-----------------------------|-----------|----------|----------------------------------------------------------|----------|
| clk                         | in        | 1        | clock, from the buffered pin                             |          |
| rst_n                       | in        | 1        | asynchronous reset, asserted low                         |          |
| comp                        | in        | 1        | comparator decision, 1 when x_p is above x_n             |          |
| trim_load, trim_in          | in        | 1, 6     | load a stored trim code and skip calibration             |          |
| standby                     | in        | 1        | 8-bit standby requested, sampled where track rises       |          |
| test_en, test_top, test_dac | in        | 1, 1, 11 | DAC test access, a multiplexer after the registers       |          |
| dac_p, dac_n                | out       | 11, 11   | bottom-plate code (bits 9 to 0 and e) and its complement | 0, all 1 |
| track, top_rst, cmp_en      | out       | 1, 1, 1  | sampling, top-plate reset and comparator enable          | 0, 0, 0  |
| pre_en                      | out       | 1        | preamplifier tail enable                                 | 0        |
| pre_low                     | out       | 1        | preamplifier at its standby tail                         | 0        |
| park                        | out       | 1        | bits 9 and 8 parked for this conversion                  | 0        |
| trim                        | out       | 6        | trim code to both CDACs and to the pins to5 to to0       | 32       |
| data, valid, cal_done       | out       | 10, 1, 1 | result, its strobe, end of calibration                   | 0, 0, 0  |
| mode8                       | out       | 1        | the result was made in standby, registered with valid    | 0        |

Test access works while rst_n is low, so the raw boundary error can be read at
the reset trim code. track and top_rst are held low in reset, because a
bootstrap capacitor charges only while its switch is open and is empty after
power-up.

Table 2.3 gives the pins of tapir_core, the analog core, beside those that it
shares with tapir_adc (vin_p, vin_n, vrefp, vrefn, clk, vdd, vss). The
controller hands its signals over inverted, because kit sg13g2_inv_2 cells
stand for its output drivers.

| Pin                 | Direction | Function                                             |
|---------------------|-----------|------------------------------------------------------|
| clkb                | out       | buffered clock, to the comparator and the controller |
| comp                | out       | comparator decision                                  |
| dp10_b to dp0_b     | in        | complement of dac_p, bit 9 first and e last          |
| dn10_b to dn0_b     | in        | complement of dac_n, bit 9 first and e last          |
| trk_b, trs_b, cen_b | in        | complement of track, top_rst and cmp_en              |
| pen_b               | in        | complement of pre_en                                 |
| plo_b, park_b       | in        | complement of pre_low and park                       |
| tr5_b to tr0_b      | in        | complement of trim                                   |

## 3 Timing

### 3.1 Conversion

The controller changes its outputs on the rising edge of the buffered clock.
While cmp_en is high, the StrongARM latch fires on each falling edge and its
decision is read at the next rising edge, so the DAC and the preamplifier settle
in one half period (35.7 ns) and the latch resolves in the other. A decision
of 1 means that the trial level lies above the input, and the bit is cleared.
comp changes at most once a decision and does not pulse in close decisions,
because each side of the SR latch is set only while the other arm of the
StrongARM latch is still high.
Table 3.1 gives the 14 cycles of a conversion.

| Cycle    | track | top_rst | cmp_en | pre_en | Action                                                                                    |
|----------|-------|---------|--------|--------|-------------------------------------------------------------------------------------------|
| 13, 0    | 1     | 1       | 0      | 0      | bottom plates track the inputs, top plates held at vcm, drivers off                       |
| 1        | 1     | 1       | 0      | 1      | as cycle 0, with the preamplifier's tail on while the top plates are still held           |
| 2        | 0     | 0       | 1      | 1      | top plates open, then the main switches, then the drivers apply 1000000000, bit 9 decided |
| 3 to 11  | 0     | 0       | 1      | 1      | bits 8 to 0 decided, one a cycle                                                          |
| 12       | 0     | 0       | 0      | 0      | result registered on q9 to q0 at the start of the cycle, valid high                       |

The preamplifier's tail is switched at its mirror's drain, with bias_n held
by its own decoupling capacitor, so it runs in 11 of the 14 cycles and its
current is settled when the top plates open. cmp_en still clocks the latch.

The sample is taken when the top plates open. The main switches open and the
drivers turn on a few gate delays later, set inside the sampling and
driver halves. The result of a sample is registered 10 cycles after it is
taken.

### 3.2 Calibration

Calibration starts at the first rising edge after reset release, unless
trim_load is high there. It runs two binary searches over the trim code, each
of six trials from bit 5 down, both starting from code 32. Each trial compares
one MSB unit against the LSB array plus e by stepping the drivers between two
states, while the bottom plates are driven and track stays low. pre_en is high
through the whole calibration.

- State A: on the P side bit 5 at vrefp, bits 9 to 6, bits 4 to 0 and e at
  vrefn.
- State B: on the P side bits 4 to 0 and e at vrefp, bits 9 to 5 at vrefn.

The N side takes the complement in both states. Table 3.2 gives the five cycles
of a trial.

| Trial cycle | top_rst | Drivers, first search | Drivers, second search | Comparator                                        |
|-------------|---------|-----------------------|------------------------|---------------------------------------------------|
| 1           | 1       | state A               | state B                | off                                               |
| 2           | 0       | state A               | state B                | off                                               |
| 3           | 0       | state B               | state A                | first decision                                    |
| 4           | 0       | state B               | state A                | second decision                                   |
| 5           | 0       | state B               | state A                | third decision, trial bit set at the closing edge |

The first search keeps a trial bit when two of the three decisions are 1,
which means the LSB side is still heavier than the MSB unit at that code. The
second search steps the other way and keeps the bit when two of the three are
0. Each search ends on the code t below its crossing, so it stands for the
middle of its last step, (E(t) + E(t+1)) / 2. A comparator offset moves the
two crossings in opposite directions by the same amount of E, so the mean of
the two midpoints is the part's zero whatever the offset, even where the steps
are uneven. The controller holds E(code) of the drawn cell at tt in 1/64 LSB
(generated from the extracted cell by `model/trim_table.py`), adds the two
midpoints in the two cycles after the last vote, and then finds in six cycles,
by a binary search over the same table, the code whose E is nearest their
mean. A shift of E common to every code, which is what mismatch and the
corner mostly give, does not move the result, because the steps of the drawn
cell change by under 0.01 LSB between corners. The majority of three
decisions on the same held state lowers the chance that comparator noise sets
a trial bit wrongly.

One edge to start, twelve trials of five cycles and eight cycles of the fit
make 69 cycles, so cal_done is asserted at the 69th rising edge after reset
release and the first conversion starts with its cycle 13. With trim_load
high, the code on ti5 to ti0 is loaded at the first rising edge, cal_done is
asserted at once, and the first result is registered at the 14th edge. rst_n
must be released away from a rising edge, and the benches release it a
quarter period ahead of one. After power-up rst_n must stay low for at least
1 us, so that the reservoirs of the boost rails in the sampling halves fill before
the first top-plate reset (design notes, section 5.4).

### 3.3 Boundary step error

The boundary step error E is the error of the LSB array plus e against one MSB
unit, in LSB. The test port reads it from x_p - x_n in state A (V_A), after bit
5 falls (V_M) and after bits 4 to 0 and e rise (V_B), as
E = 32 (V_A - V_B) / (V_A - V_M). A positive E means that the LSB side is light.
A larger trim code adds capacitance on y, which lowers the LSB side's weight and
raises E. On the extracted cell E runs from -10.11 LSB at code 0 through
+0.18 LSB at code 32 to +6.01 LSB at code 63 at tt (cdac_trim, extracted), and
one trim step moves it by 0.11 to 0.48 LSB.

### 3.4 Standby mode

While no event is detected in the scene, the sensor can hold the converter in
an 8-bit standby mode through the pin standby. Bits 9 and 8 of both sides, 24
of the 31 units of each MSB array, are parked: their switches stay open and
their drivers hold their bottom plates on a reference through track and
conversion (vrefn on the P side, vrefp on the N side), so they neither sample
nor step and only load the top plates. Bits 7 to 0 sample the input and
search it over the same 1.6 Vpp full scale, so one standby LSB is 6.25 mV at
the input. The active capacitors hold a quarter of each top plate's
capacitance, so a standby LSB is about 1.3 mV at the comparator, as a full
LSB is, and the top plates keep their common mode.

standby is sampled only at a rising edge where track rises: the edge that
starts a conversion's cycle 13, the edge that ends calibration and the first
edge after reset with trim_load. park and pre_low take the sampled value
there and hold it through the conversion, so a change of standby takes
effect from the next conversion and the first conversion in either mode is
whole. Calibration always runs in the full mode, and its trim code serves
both modes. Table 3.4 gives a standby conversion. It keeps the 14-cycle frame
of the full mode, so the sensor's row timing does not depend on the mode.

| Cycle    | track | top_rst | cmp_en | pre_en | pre_low | Action                                                                               |
|----------|-------|---------|--------|--------|---------|--------------------------------------------------------------------------------------|
| 13, 0    | 1     | 1       | 0      | 0      | 1       | bits 7 to 0 track the inputs, bits 9 and 8 driven to their reference                 |
| 1        | 1     | 1       | 0      | 1      | 1       | as cycle 0, with the preamplifier's standby tail on                                  |
| 2        | 0     | 0       | 1      | 1      | 1       | top plates open, then the main switches, then the drivers apply 0010000000, bit 7 decided |
| 3 to 9   | 0     | 0       | 1      | 1      | 1       | bits 6 to 0 decided, one a cycle                                                     |
| 10       | 0     | 0       | 0      | 0      | 1       | result registered at the start of the cycle, valid and mode8 high                   |
| 11, 12   | 0     | 0       | 0      | 0      | 1       | the code stays on the drivers                                                        |

A standby result reads the 8-bit code on q9 to q2 and 10 on q1 and q0, the
middle of its four full-scale codes, so q9 to q0 keep the same scale in both
modes. mode8 is registered with valid and holds with the result. Bits 9 and
8 each have their own bootstrap, held off while park is high, because a
bootstrapped gate line sits near vin + vdd and no device can cut them off a
shared one within the 1.32 V rating. Their drivers are on while park is high.
park moves only where track rises, so when it rises the parked switches never
close, and when it falls the parked drivers turn off before their switches
close.

The figure below comes from `make demo` (demo, tt, CDAC extracted, other
blocks schematic, written by bench/plot_demo.py): five conversions of a
200 kHz sine in the full mode and five in standby in one run, with the trim
code loaded. Its SNDR figures are those of noiseless transient codes from a
three-parameter fit to five samples, so they show that both modes convert
and nothing finer.

![A sine converted in the full mode and in standby, tt](demo_tt.png)

## 4 Performance

### 4.1 Corners

Table 4.1 gives the corners at which the rows are judged. The references stay
at 0.2 V and 1.0 V and the clock at 14 MHz at all corners. Whole-circuit
benches feed the supply through 2 ohm, each reference through 10 ohm and the
clock with 200 ps edges through 50 ohm into a 1 pF pin.

| Corner  | MOS | vdd    | Temperature | res, cap, hbt |
|---------|-----|--------|-------------|---------------|
| tt      | tt  | 1.2 V  | 27 C        | typical       |
| ss_cold | ss  | 1.08 V | -20 C       | wcs           |
| ff_hot  | ff  | 1.32 V | 85 C        | bcs           |

### 4.2 Sources of the figures

The Source column of each table names what was simulated.

- model: the behavioural model of section 5, whose nominal weights come from
  the extracted CDAC at the same corner.
- extracted: the whole converter, with the CDAC, the sampling and driver
  halves of both sides and the comparator from the netlists extracted from
  their drawn layouts, and the kit's logic cells from their schematics.
- extracted halves: the sample bench, with the sampling and driver halves
  from their extractions and the CDAC as lumped plate capacitors.
- schematic: a block bench that holds no CDAC, all cells from their schematics.
- logic, routed: the controller in a logic simulation, or its routed netlist
  from the stock OpenROAD flow.

signoff words each row of a bench that holds a cell without a layout as met
or missed "on the schematic", and its notes list those cells. Rows of the
whole-circuit benches and of the model bench are therefore worded so, although
their every analog block is the extracted one.

Figures marked `signoff run` in the Run column are copied from the results
of the whole CI run (`make test`, with `signoff run signoff/tapir.toml` in a
clean clone and an empty HOME), which ended in SIGNOFF OPEN. Every figure of
sections 4 to 6 comes from that run unless a row says otherwise.

### 4.3 Rows of the specification

Table 4.2 gives every row of the specification with its figure at each corner.
A stretch row gates nothing.

| Row | Specification limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| boundary_calibrated | within ±0.5 LSB | +0.109 LSB | -0.076 LSB | -0.056 LSB | extracted | `signoff run signoff/tapir.toml`, calibrate |
| boundary_calibrated_mismatch | within ±0.5 LSB | -0.026 LSB to +0.111 LSB, 6 seeds |  |  | extracted | `signoff run signoff/tapir.toml`, calibrate |
| boundary_calibrated_mismatch_corners | within ±0.5 LSB |  | -0.106 LSB to +0.216 LSB, 6 seeds | -0.138 LSB to +0.118 LSB, 6 seeds | extracted | `signoff run signoff/tapir.toml`, calibrate |
| boundary_raw | reported | +0.449 LSB | +0.268 LSB | +0.674 LSB | extracted | `signoff run signoff/tapir.toml`, calibrate |
| calibration_cycles | at most 80 cycles | 69 | 69 | 69 | extracted | `signoff run signoff/tapir.toml`, calibrate |
| dc_levels | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | extracted | `signoff run signoff/tapir.toml`, dc_levels |
| midscale_offset | reported | +0.884 LSB sigma, 8 seeds |  |  | extracted | `signoff run signoff/tapir.toml`, offset |
| conversion_tt | at least 56 dB | 62.42 dB |  |  | extracted | `signoff run signoff/tapir.toml`, convert |
| conversion_corners | at most 2 LSB | +0.516 LSB | +0.587 LSB | +0.459 LSB | extracted | `signoff run signoff/tapir.toml`, convert |
| comparator_noise | at most 0.4 mV | 0.124 mV | 0.130 mV | 0.127 mV | extracted comparator | `signoff run signoff/tapir.toml`, noise |
| comparator_noise_stretch | at most 0.25 mV, stretch | 0.124 mV | 0.130 mV | 0.127 mV | extracted comparator | `signoff run signoff/tapir.toml`, noise |
| power | at most 120 uW | 41.12 uW |  |  | extracted | `signoff run signoff/tapir.toml`, power |
| model_sndr | at least 56 dB | 59.39 dB | 59.29 dB | 59.10 dB | model | `signoff run signoff/tapir.toml`, model |
| model_sndr_stretch | at least 58 dB, stretch | 59.39 dB | 59.29 dB | 59.10 dB | model | `signoff run signoff/tapir.toml`, model |
| model_inl | at most 1 LSB | +0.500 LSB | +0.500 LSB | +0.578 LSB | model | `signoff run signoff/tapir.toml`, model |
| model_agreement | at most 0.25 LSB | +0.078 LSB | +0.085 LSB | +0.126 LSB | model against extracted | `signoff run signoff/tapir.toml`, agreement |
| controller_bench | at most 0 checks | 0 |  |  | logic | `signoff run signoff/tapir.toml`, controller |
| controller_reset | at most 0 outputs | 0 |  |  | logic (Icarus) | `signoff run signoff/tapir.toml`, reset_test |
| flow_violations | at most 0 violations | 0 |  |  | routed | `signoff run signoff/tapir.toml`, flow |
| flow_setup_slack | at least 0 ns | 3.517 ns |  |  | routed | `signoff run signoff/tapir.toml`, flow |
| flow_hold_slack | at least 0 ns | 0.161 ns |  |  | routed | `signoff run signoff/tapir.toml`, flow |
| controller_power | reported | 31.16 uW |  |  | routed | `signoff run signoff/tapir.toml`, flow |
| bias_startup | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | schematic | `signoff run signoff/tapir.toml`, startup |

The worst corner of the model is tt for SNDR and tt and ff_hot for INL. The
power row covers vdd, vrefp and vrefn of the analog core, and the controller's power
is reported beside it, as the specification asks (section 6).

The specification asks for two more checks, which are unit tests run by
`make unit` within `make test`. The model's calibration, seeded with known
capacitor errors, must return the trim code computed by hand. The cases in
tests/test_model.py are an ideal side crossing zero at code 32 (searches end
at 31 and 32, fit 32), a bridge 1 fF large (crossing at 34.08, fit 34 with
1 mV of offset), an MSB unit 1 % heavy (crossing at 30.78, fit 31), and the
same bridge with 0.5 to 4 mV of offset of either sign, which moves the two
searches apart while the fit stays at 34. The measurement scripts are tested
with known sine and ramp inputs in tests/test_measure.py and
tests/test_ramp.py. All 464 unit tests passed in the whole CI run of 98 min
20 s (README, section 4).

### 4.4 Rows of the project on transistors

Table 4.3 gives the rows that the project adds for the main function, start-up,
the sampling block, the calibration over the offset and the cases of its
design reviews. The figures come from the whole CI run, `signoff run
signoff/tapir.toml`, with the bench named.

| Row | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| controller_power_standby | reported | 30.09 uW |  |  | routed | `signoff run signoff/tapir.toml`, flow |
| controller_power_calibration | reported | 93.79 uW |  |  | routed | `signoff run signoff/tapir.toml`, flow |
| trim_plates_calibrate | at least -0.1 V | 0.010 V | 0.010 V | 0.010 V | extracted | `signoff run signoff/tapir.toml`, calibrate |
| trim_plates_convert | at least -0.1 V | 0.010 V | 0.010 V | 0.010 V | extracted | `signoff run signoff/tapir.toml`, convert |
| calibrate_case33_code | 33 | 32 (not met, listed) |  |  | extracted | `signoff run signoff/tapir.toml`, calibrate_33 |
| calibrate_case33_step | within ±0.5 LSB | -0.120 LSB |  |  | extracted | `signoff run signoff/tapir.toml`, calibrate_33 |
| calibrate_case34_code | 34 | 34 |  |  | extracted | `signoff run signoff/tapir.toml`, calibrate_34 |
| calibrate_case34_step | within ±0.5 LSB | +0.119 LSB |  |  | extracted | `signoff run signoff/tapir.toml`, calibrate_34 |
| calibrate_bridge_step | within ±0.5 LSB | -0.002 LSB |  |  | extracted | `signoff run signoff/tapir.toml`, calibrate_bridge |
| calibrate_bridge_raw | reported | -1.986 LSB |  |  | extracted | `signoff run signoff/tapir.toml`, calibrate_bridge |
| bias_startup_level | 0.8 to 1.2 | 1.00 | 1.00 | 1.00 | schematic | `signoff run signoff/tapir.toml`, startup |
| comparator_decisions | at most 0 decisions | 0 | 0 | 0 | extracted comparator | `signoff run signoff/tapir.toml`, comparator |
| comparator_first_decision | at most 0 decisions | 0 | 1 (not met) | 0 | extracted comparator | `signoff run signoff/tapir.toml`, first_decision |
| comparator_noise_standby | at most 0.3 mV | 0.226 mV | 0.259 mV | 0.213 mV | extracted comparator | `signoff run signoff/tapir.toml`, noise |
| midscale_code | within ±1 LSB | 0 LSB | 0 LSB | 0 LSB | extracted | `signoff run signoff/tapir.toml`, dc_levels |
| cosim_order | at most 0 words | 0 |  |  | logic | `signoff run signoff/tapir.toml`, cosim_order |
| sample_tracking | at most 0.2 mV | 0.0193 mV | 0.0407 mV | 0.00895 mV | extracted halves | `signoff run signoff/tapir.toml`, sample |
| sample_top_reset | at most 0.2 mV | 0.0492 mV | 0.146 mV | 0.120 mV | extracted halves | `signoff run signoff/tapir.toml`, sample |
| sample_order | at least 0.2 ns | 0.57 ns | 0.98 ns | 0.40 ns | extracted halves | `signoff run signoff/tapir.toml`, sample |
| sample_gate_drive | at most 1.32 V | 0.955 V | 0.955 V | 0.921 V | extracted halves | `signoff run signoff/tapir.toml`, sample |
| sample_device_stress (boosted nodes of the gate generators) | at most 1.32 V | 1.170 V | 1.231 V | 1.107 V | extracted halves | `signoff run signoff/tapir.toml`, sample |
| standby_park_current | at most 10 nA | 0.0307 nA | 7.30e-06 nA | 7.20 nA | extracted halves | `signoff run signoff/tapir.toml`, sample |
| standby_park_plates | at most 0.1 mV | 0.0509 mV | 0.0578 mV | 0.0566 mV | extracted halves | `signoff run signoff/tapir.toml`, sample |
| top_plate_switch_stress | at most 1.32 V | 1.135 V | 1.120 V | 1.147 V | extracted halves | `signoff run signoff/tapir.toml`, sample |
| trim_switch_stress | at most 1.32 V | 1.218 V | 1.203 V | 1.405 V (not met) | extracted | `signoff sim`, dc_levels |
| sample_measures | at most 0 measures | 0 | 0 | 0 | extracted halves | `signoff run signoff/tapir.toml`, sample |
| calibrated_offset_m3 | within ±0.5 LSB | +0.109 LSB | -0.076 LSB |  | extracted | `signoff run signoff/tapir.toml`, calibrate_offset |
| calibrated_offset_m2 | within ±0.5 LSB | +0.110 LSB | -0.076 LSB |  | extracted | `signoff run signoff/tapir.toml`, calibrate_offset |
| calibrated_offset_zero | within ±0.5 LSB | +0.109 LSB | -0.076 LSB |  | extracted | `signoff run signoff/tapir.toml`, calibrate |
| calibrated_offset_p2 | within ±0.5 LSB | +0.110 LSB | -0.076 LSB |  | extracted | `signoff run signoff/tapir.toml`, calibrate_offset |
| calibrated_offset_p3 | within ±0.5 LSB | +0.110 LSB | -0.076 LSB |  | extracted | `signoff run signoff/tapir.toml`, calibrate_offset |
| calibration_yield | at most 0.1 % | 0 of 100 000 | 0 of 100 000 | 0 of 100 000 | model | `signoff run signoff/tapir.toml`, model |
| calibration_yield_sigma | reported | 0 of 100 000 | 0 of 100 000 | 0 of 100 000 | model | `signoff run signoff/tapir.toml`, model |
| overrange_codes | at most 0 codes | 0 | 0 | 0 | extracted | `signoff run signoff/tapir.toml`, dc_levels |
| overrange_recovery | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | extracted | `signoff run signoff/tapir.toml`, dc_levels |
| reset_recovery | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | extracted | `signoff run signoff/tapir.toml`, dc_levels |
| standby_dc_levels | at most 4 LSB | 4 LSB | 4 LSB | 4 LSB | extracted | `signoff run signoff/tapir.toml`, dc_levels |
| standby_switch | at most 0 conversions | 0 | 0 | 0 | extracted | `signoff run signoff/tapir.toml`, dc_levels |
| standby_power_ratio | at most 0.6 | 0.609 (not met) |  |  | extracted | `signoff run signoff/tapir.toml`, power |
| model_standby_sndr | at least 47 dB | 47.52 dB | 47.35 dB | 47.47 dB | model | `signoff run signoff/tapir.toml`, model |
| model_standby_inl | reported | +0.348 LSB | +0.270 LSB | +0.297 LSB | model | `signoff run signoff/tapir.toml`, model |

conversion_tt is held at the typical corner only. The convert bench takes
the trim code of the corner's one calibration from reset (the dc_levels
bench's reset run, which the two benches share), converts 32 samples of a
490 kHz sine at -0.5 dBFS in two runs of 16 with that code preloaded, and
fits one sine to the 32 codes. Its transient holds no device noise, so the
SNDR shows the static errors of the transistor circuit alone. The figure below
(convert, tt, extracted, written by bench/plot_convert.py from the convert
run at tt) shows the codes against the fitted sine.

![Codes of the convert bench at tt against the fitted sine](convert_tt.png)

calibrate_bridge draws both bridges 4.7 fF large, and calibrate_33 and
calibrate_34 add 1.10 fF and 1.56 fF across both bridges so that calibration
ends on codes 33 and 34 (design notes, sections 1.7 and 6.6).
calibrate_offset puts a source in series with the comparator's positive
input at plus and minus 2 and 3 times 1.50 mV, the largest top-plate offset
sigma of the model bench when the bench was set (1.40 mV now at ss_cold),
and calibrates from reset. The comparator_offset
figure comes from a lone comparator on its own deck, started from its
operating point, with the step held under 20 ps through each decision and a
ramp that rises and then falls.

### 4.5 Controller

Table 4.4 gives the rows of the controller beside its bench and its power,
which Table 4.2 holds. None of them has a process corner.

| Row                          | Limit         | Figure                                      | Source         | Run                                         |
|------------------------------|---------------|---------------------------------------------|----------------|---------------------------------------------|
| controller_reset             | 0 outputs     | 0 unknown output bits over 180 clock cycles | logic (Icarus) | `signoff run signoff/tapir.toml`, reset_test |
| flow_violations              | 0 violations  | 0                                           | routed         | `signoff run signoff/tapir.toml`, flow      |
| flow_setup_slack             | at least 0 ns | 3.517 ns slow, 4.693 ns fast                | routed         | `signoff run signoff/tapir.toml`, flow      |
| flow_hold_slack              | at least 0 ns | 0.461 ns slow, 0.161 ns fast                | routed         | `signoff run signoff/tapir.toml`, flow      |
| controller_power             | reported      | 31.16 uW, full-mode conversions             | routed         | `signoff run signoff/tapir.toml`, flow      |
| controller_power_standby     | reported      | 30.09 uW, standby conversions               | routed         | `signoff run signoff/tapir.toml`, flow      |
| controller_power_calibration | reported      | 93.79 uW, calibrations from reset           | routed         | `signoff run signoff/tapir.toml`, flow      |

The controller bench runs both modes, a change of standby at every cycle
position of a conversion both ways, trim loads of codes other than 32 checked
right after the first edge, test access with rst_n low and a reset at every
cycle position, against its own reference model. The reset test releases the
reset once into calibration and once with a trim load, and counts each output
bit that is unknown at any moment after the release. A copy of the controller
with the data register left out of its reset
(tests/cases/ctrl_data_no_reset.patch) gives 10 unknown output bits.

The register groups that hold still are clocked through the kit's integrated
clock gate sg13g2_lgcp_1, instantiated by name with a latch-and-AND model for
Verilator and Icarus: the calibration registers through conversions, the
result between results, trim and the mode through conversions, the controls
and each half of the SAR register outside the edges that change them. Each
group's enable comes from its own next-state logic, and every group takes the
first edge after reset and each change of mode. In a full-mode conversion
12.8 of the 75 flip-flops take a clock edge in an average cycle, 12.4 in
standby and 46.2 in calibration. The flow is the stock
OpenROAD-flow-scripts on ihp-sg13g2 with sg13g2_stdcell at 14 MHz, 1 186
cells in 14 443 um2. Its violations count routing DRC, the platform's
KLayout DRC deck without the density rules, antenna, slew, capacitance and
fanout. Timing is taken at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners with a 5 % derate. For power, each recorded run of
the controller bench (four calibrations, and about 290 cycles of conversions
in each mode) is replayed on the routed netlist in Icarus with the typical
delays and checked cycle by cycle against the RTL's outputs, and its VCD sets
the activity of 4 005 of the 4 023 pins. The flow fails if under 90 % of the
pins or any clock gate take their activity from the replay (design notes,
sections 5.6 to 5.8).

## 5 Behavioural model

### 5.1 Method

The model is Python, written as its equations. One conversion is a charge
balance on the two top-plate nodes of each side, x and y, joined by the bridge.
An LSB-side unit therefore weighs C_i Cb / (Cb + C_Y(code)) of an MSB unit, and
the model follows the trim code. The model bench (`signoff sim
signoff/tapir.toml model --corner C`) takes its parameters from block runs at
the same corner, listed below.

- The nominal weights of the bits, the bridge and C_Y at all 64 trim codes
  come from the cdac_trim sequence run on the extracted CDAC.
- The loads of the sampling halves and the comparator on x and y come from an .ac run.
- The comparator noise is the .noise estimate.
- The offset sigma at the top plates comes from 32 seeded lone comparators
  on their own deck and the top-plate reset residue of 32 seeded sampling
  blocks, added in power. The bench prints the sigma, its upper 95 % bound
  from the chi-square distribution and the number of samples.

Each unit and the bridge receive an independent mismatch draw of 1 % over the
square root of the area in um2, as the kit gives for cap_cmim. kT/C is added
once a sample on C_x, and a fresh draw of comparator noise joins each decision.
The bench makes 100 draws with fixed seeds, and calibrates each with the
controller's sequence (two searches, majority of three, mean in E over the
committed table of the drawn cell). It
then converts a fine ramp of 16 levels a LSB, without noise, for INL and DNL,
and a coherent sine of 4 096 samples near 490 kHz at -0.5 dBFS for SNDR. Table
5.1 gives the parameters that the bench found.

| Parameter                                                 | tt     | ss_cold | ff_hot |
|-----------------------------------------------------------|--------|---------|--------|
| attenuation k at the top plates                           | 0.843  | 0.863   | 0.819  |
| C_x at the reset code (fF)                                | 1473.5 | 1578.2  | 1369.4 |
| bridge (fF)                                               | 59.0   | 64.8    | 53.3   |
| load on y of the sampling halves and the comparator (fF)  | 18.823 | 19.418  | 18.809 |
| load added on y beyond the trim bench's own switches (fF) | 14.100 | 14.542  | 14.226 |
| load added on x (fF)                                      | 183.5  | 166.5   | 201.1  |
| comparator noise, estimate from .noise (mV rms)           | 0.124  | 0.130   | 0.127  |
| lone comparator offset sigma, 32 seeds (mV)               | 1.352  | 1.360   | 1.316  |
| top-plate reset residue sigma, 32 blocks (mV)             | 0.079  | 0.071   | 0.071  |
| offset sigma at the top plates (mV)                       | 1.380  | 1.381   | 1.342  |
| its upper 95 % bound (mV)                                 | 1.836  | 1.837   | 1.784  |
| trim code of the converter without mismatch               | 31     | 32      | 30     |

The figures come from the model bench of the whole CI run (model, extracted
CDAC, sampling halves and comparator). The drawn LSB sampling half adds about
14 fF of wiring on y beyond the switches that the cdac_trim bench holds. The
model's 32 seeds (101 to 132) give the extracted comparator an offset sigma
of 1.32 to 1.36 mV, and the comparator configuration's 32 seeds (1 to 32)
give 0.93 to 1.04 mV on the same cell and deck; with 32 seeds each, the 95 %
interval of a sigma runs from about 0.8 to 1.3 times its value, so the two
overlap. The model takes its own, the larger.

### 5.2 Linearity and spectrum

Table 5.2 gives the worst and median figures of the 100 draws (model, whole
CI run, `signoff run signoff/tapir.toml`, model).

| Figure                            | Limit                          | tt        | ss_cold   | ff_hot    |
|-----------------------------------|--------------------------------|-----------|-----------|-----------|
| SNDR, worst draw                  | at least 56 dB (58 dB stretch) | 59.39 dB  | 59.29 dB  | 59.10 dB  |
| SNDR, median draw                 |                                | 60.44 dB  | 60.37 dB  | 60.30 dB  |
| INL after calibration, worst draw | within ±1 LSB                  | 0.500 LSB | 0.500 LSB | 0.578 LSB |
| DNL after calibration, worst draw | no limit                       | 1.0 LSB   | 1.0 LSB   | 1.0 LSB   |

The DNL of 1.0 LSB is a missing code. The worst draws lose code 511, because
the extracted bit 9 weighs 15.985 MSB units, which leaves code 511 about
0.5 LSB narrow before any mismatch. The specification sets no DNL limit, and
bit 9 is left as drawn (design notes, section 4.2).

The plots below come from `make model-plots`, which runs the model bench at tt
into build/model and draws its records with bench/plot_model.py (model, tt,
CDAC extracted). The first shows INL and DNL of the draw with the worst INL,
and the second the spectrum of the draw with the worst SNDR.

![INL and DNL of the worst draw at tt](model_inl.png)

![Spectrum of the worst draw at tt, 490 kHz at -0.5 dBFS](model_spectrum.png)

### 5.3 Noise budget

Table 5.3 gives the noise budget of the worst SNDR draw, term by term, in LSB
squared at the input (model, whole CI run, `signoff run
signoff/tapir.toml`, model). Comparator noise and kT/C are referred from the top plates, where one LSB
is 1.5625 mV times k. The nominal static term is the error of the calibrated
converter without mismatch, which holds the trim residual and the extracted
bit weights.

| Term                 | tt       | ss_cold  | ff_hot   |
|----------------------|----------|----------|----------|
| quantization         | 0.0830   | 0.0830   | 0.0830   |
| nominal static error | 0.0036   | 0.0072   | 0.0054   |
| capacitor mismatch   | 0.0361   | 0.0355   | 0.0423   |
| comparator noise     | 0.0088   | 0.0093   | 0.0099   |
| kT/C                 | 0.0032   | 0.0024   | 0.0044   |
| total                | 0.1347   | 0.1374   | 0.1450   |
| total as SNDR        | 59.38 dB | 59.30 dB | 59.06 dB |

The sum of the terms falls within 0.05 dB of the simulated worst draw at
every corner. `make model-noise` runs the same bench at ss_cold and ff_hot
with the comparator noise forced to the row's limit of 0.4 mV. It gave
57.52 dB at ss_cold and 57.35 dB at ff_hot before the offset changes of this
version (model, extracted CDAC, design notes, section 4.6) and was not run
again.

### 5.4 Calibration yield

The model bench runs 100 000 seeded calibrations at each corner with the
offset sigma of Table 5.1 and 100 000 more at its upper 95 % bound, and
counts those that end outside ±0.5 LSB. It repeats the count on 10 000 draws
with the bridge resized so that the raw error E(32) is -3 to +3 LSB. Table
5.4 gives the fraction outside and the worst residual (model, `signoff run
signoff/tapir.toml`, model). The row calibration_yield holds the fraction at
the bound to at most 0.1 %.

| Case                                   | tt           | ss_cold      | ff_hot       |
|----------------------------------------|--------------|--------------|--------------|
| measured sigma, outside / worst        | 0 / 0.444 LSB | 0 / 0.415 LSB | 0 / 0.381 LSB |
| upper bound of sigma, outside / worst  | 0 / 0.497 LSB | 0 / 0.400 LSB | 0 / 0.377 LSB |
| raw error -3 LSB, outside / worst      | 0.01 % / 0.559 LSB | 0.01 % / 0.543 LSB | 0.01 % / 0.580 LSB |
| raw error -2 to +3 LSB, outside        | 0            | 0            | 0            |

The worst residual comes from the fit's own quantization. Without offset
both searches end on the code t below the part's crossing, the middle of
that step lies half a step from either end, and the fit takes t + 1, so a
part can end almost a whole step from zero, up to about 0.5 LSB at the
widest step. The range holds about 10 LSB below zero and 6 LSB above at tt,
against three times the offset sigma of about 3.1 LSB at the top plates. One
draw in 10 000 at a raw error of -3 LSB ends outside 0.5 LSB at each corner
(0.54 to 0.58 LSB), where the rows hold the part's own raw error of +0.2 to
+0.7 LSB.

### 5.5 Agreement with the transistors

The agreement bench compares the model's boundary step error with the test-port
reading of the whole converter on the extracted CDAC, with the trim code
preloaded at 0, 16, 32, 48 and 63, read 20 ns after the top-plate release and
30 ns after each step as cdac_trim reads. Table 5.5 gives the
difference, model less transistors, at every corner (model against the
extracted blocks, whole CI run, `signoff run signoff/tapir.toml`,
agreement).

| Trim code | tt difference (LSB) | ss_cold difference (LSB) | ff_hot difference (LSB) |
|-----------|---------------------|--------------------------|-------------------------|
| 0         | -0.0777             | -0.0847                  | -0.1263                 |
| 16        | -0.0609             | -0.0783                  | -0.0601                 |
| 32        | -0.0512             | -0.0719                  | -0.0455                 |
| 48        | -0.0447             | -0.0645                  | -0.0374                 |
| 63        | -0.0402             | -0.0557                  | -0.0320                 |
| worst     | 0.0777              | 0.0847                   | 0.1263                  |

The model reads each step 0.03 to 0.13 LSB lower than the transistors at
every code and corner. The source of this common part of the difference was
not traced in this run.

The row model_agreement holds at all three corners against its limit of
0.25 LSB. The largest difference is at code 0 and ff_hot, where every trim
plate floats and the off switches leak at 85 C (design notes, sections 4.7
and 5.5, and Corner crossings, section 5).

## 6 Power and area

Table 6.1 gives the power at the typical corner by mode, the analog blocks
and the controller apart. The power bench converts a -0.5 dBFS sine at
490 kHz with the trim preloaded at 32, four conversions in the full mode and
then four in standby in one run, and averages vdd, vrefp and vrefn over each
group of four. The flow replays recorded runs of the controller bench on the
routed netlist at the typical Liberty corner and reads their switching
activity into report_power (section 4.5).

| Part                                                  | Full mode | Standby  | Calibration | Source         | Run                                     |
|-------------------------------------------------------|-----------|----------|-------------|----------------|-----------------------------------------|
| analog blocks, vdd                                    | 34.36 uW  | 19.32 uW |             | extracted      | `signoff run signoff/tapir.toml`, power |
| analog blocks, vrefp                                  | 8.27 uW   | 7.00 uW  |             | extracted      | `signoff run signoff/tapir.toml`, power |
| analog blocks, vrefn                                  | -1.51 uW  | -1.28 uW |             | extracted      | `signoff run signoff/tapir.toml`, power |
| analog blocks, total (rows power, standby_power_ratio) | 41.12 uW  | 25.05 uW, 0.609 of the full mode (not met) |  | extracted | `signoff run signoff/tapir.toml`, power |
| controller, routed                                    | 31.16 uW  | 30.09 uW | 93.79 uW    | routed         | `signoff run signoff/tapir.toml`, flow  |
| macro, analog and controller                          | 72.28 uW  | 55.14 uW, 0.763 of the full mode |  |               |                                         |

vrefn reads negative because the vcm generator and the drivers return current
into it. In standby the preamplifier's tail runs on 7 mirror fingers in place of 20 and
for 9 of 14 cycles, and the parked plates draw no switching charge, which
together take about 16 uW off the analog blocks. Of the full mode's vdd, the
extracted comparator takes 29.00 uW (14.41 uW in standby) and the clock
buffer that drives it 0.82 uW (a copy of the power deck with both on their
own ammeters, tt); on the schematic comparator they took 27.31 uW and
0.63 uW. An earlier copy with every block on its own vdd source, on the
schematic comparator, gave the sampling halves 2.97 uW, the kit's buffers
1.39 uW, the drivers 0.51 uW and the CDAC's trim switches 0.25 uW. The
analog blocks' 41.12 uW are 1.12 uW over the 40 uW that the design aims at,
and the standby ratio of 0.609 misses its 0.6, since the comparator is
simulated from its extraction (design notes, section 6.11); both stand in
`signoff/pending`. The controller runs the same 14-cycle frame in both
modes, so it draws about the same in each, and the macro's standby power is
0.763 of its full mode's, against 0.70 for the 8-bit mode of the source
paper (A Resolution-Reconfigurable 12b-to-8b Successive-Approximation ADC
for CMOS Image Sensor, 77 uW against 110 uW). A ratio of 0.6 for the macro
would need a controller under about 5 uW. The controller draws 93.79 uW
during the 69 cycles of calibration, when its calibration registers switch
in every cycle. The limit of 120 uW covers the analog blocks, and the
controller's power is reported beside it, as the specification asks.

Table 6.2 gives the area of each part, from the bounding box of each drawn
cell's GDS. The blocks are not yet placed into the column, so the column's
height below is their sum in the order of the column floorplan, and the
controller's is an estimate from its cell area.

| Part                                           | Width by height     | Area                                 | Kind              | Run                               |
|------------------------------------------------|---------------------|--------------------------------------|-------------------|-----------------------------------|
| tapir_sample_lsb                               | 51.8 um by 56.9 um  | 2 949 um2                            | drawn             | `make layout`, signoff/sample_lsb.toml |
| tapir_driver_lsb                               | 49.0 um by 18.65 um | 914 um2                              | drawn             | `make layout`, signoff/driver.toml |
| tapir_cdac                                     | 51.5 um by 258.1 um | 13 294 um2                           | drawn             | `make layout`, signoff/cdac.toml  |
| tapir_sample_msb                               | 51.8 um by 63.8 um  | 3 304 um2                            | drawn             | `make layout`, signoff/sample_msb.toml |
| tapir_driver_msb                               | 49.0 um by 18.65 um | 914 um2                              | drawn             | `make layout`, signoff/driver.toml |
| tapir_comparator                               | 51.8 um by 167.3 um | 8 666 um2                            | drawn             | `make layout`, signoff/comparator.toml |
| analog column, both sides and the comparator   | 51.8 um by 1 000 um | 51 800 um2 of strip                  | sum of the cells  |                                   |
| tapir_ctrl                                     | about 342 um at 52 um | 7 477 um2 of cells, 42 % utilization | routed on a square core, estimate for the strip | `make flow`, clock tree step's log |

From the top, the column holds the N side's LSB sampling and driver halves
(75.6 um), the N-side CDAC (258.1 um), the N side's MSB halves (82.4 um), the
comparator (167.3 um), the P side's MSB halves (82.4 um), the P-side CDAC
(258.1 um), the P side's LSB halves (75.6 um) and the controller.

## 7 Drawn blocks

Every analog block is drawn by its own Magic script under layout/ from the
kit's device generators and judged by its own configuration in signoff/,
with DRC, LVS, extraction and its rows on the block alone. The figures of
this section come from those configurations in the whole CI run.

### 7.1 CDAC

The positive-side tapir_cdac is drawn by layout/tapir_cdac.tcl in Magic from the
kit's generators, sg13g2::cap_cmim for all capacitors and the kit's fet
generator for the trim switches. The cell is a strip 51.5 um wide and 258.1 um
tall. From the top it holds the MSB array on a 5 by 7 grid, the bridge, the LSB
array on a 4 by 8 grid, the trim array on a 7 by 9 grid at 5.1 um pitch with
the 32 units of bit 5 on the outer columns, and two rows of trim switches. Each
array is closed by a ring of dummy units tied to vss, and each bit is spread
about its array's centre. Top plates are joined on TopMetal2, and bit lines
leave on Metal3 and Metal4 on the side away from the other array. x and bits 9
to 5 leave at the MSB end, and y, bits 4 to 0, e, the trim inputs and top_rst
at the LSB end, each on the 7 um pitch of the halves (README, section 3, gives
every position). The bridge's bottom plate is on x, so its parasitic does not
load y. The picture below is rendered from the GDS by layout/plot_layout.py.

![tapir_cdac](tapir_cdac.png)

The east 9.6 um of the cell hold a feed-through channel from edge to edge: the
lines ft0 to ft34 on Metal1 to Metal3 and the rails vcm, vdd, vrefp, vrefn and
vin on Metal3, under a Metal4 vss plane and beside a vss shield line. The
channel is part of the cell's extraction and of its C_xy row.

Table 7.1 gives the figures of the drawn cell, copied from the README (section
3). They come from `signoff run signoff/cdac.toml` (DRC, LVS and extraction by
signoff, and the cdac_trim bench on the extracted cell with the top-plate reset
switches of the sampling halves on x and y) and from `make rules`, the
project's measurement script for two kit rules. C_xy adds to the netlist's
x-to-y capacitance the coupling that a 1.2 V step of the whole channel puts on
x and y, the larger of trim codes 0 and 32.

| Figure                                               | tt                                 | ss_cold                            | ff_hot                            |
|------------------------------------------------------|------------------------------------|------------------------------------|-----------------------------------|
| DRC, kit's KLayout deck                              | 0 errors                           |                                    |                                   |
| LVS                                                  | 175 devices and 61 ports match     |                                    |                                   |
| C_xy with the channel stepped (limit 1 fF)           | 0.759 fF                           | 0.759 fF                           | 0.759 fF                          |
| channel to x, channel to y                           | 0.000 fF, 0.000 fF                 | 0.000 fF, 0.000 fF                 | 0.000 fF, 0.000 fF                |
| E at trim codes 0, 16, 32, 48, 63 (LSB)              | -10.03, -4.05, +0.16, +3.59, +5.92 | -10.37, -4.30, -0.01, +3.46, +5.84 | -9.63, -3.76, +0.37, +3.74, +6.02 |
| smallest and largest trim step (LSB)                 | 0.113, 0.496                       | 0.117, 0.498                       | 0.109, 0.492                      |
| cdac_untrimmed, E at code 32 (LSB)                   | +0.162                             | -0.012                             | +0.367                            |
| cdac_trimmed, E at the bench's best code (LSB)       | +0.162 (32)                        | -0.012 (32)                        | +0.021 (31)                       |
| weight of bit 9, bit 4, bit 0 (MSB units)            | 15.986, 0.4972, 0.03117            | 15.987, 0.4999, 0.03133            | 15.985, 0.4939, 0.03097           |
| LU.b, farthest N+ from a substrate tie (limit 20 um) | 6.53 um                            |                                    |                                   |
| wide-metal spacing, Metal1 to Metal5 and TopMetal2   | 0 violations                       |                                    |                                   |

The bridge is 6.18 um in the schematic and the layout, which puts E(31) at
-0.185 LSB and E(32) at +0.162 LSB at tt, either side of zero, so the middle
of the 64 codes holds the zero and each search has about 6 to 10 LSB of range
on either side. The cdac_trimmed row picks the code of smallest |E|, while
the controller takes the code nearest the mean of its two searches in E, so
the two can differ by one code. The design notes (section 3) give the reasons
for each change to the drawn cell.

### 7.2 Driver halves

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

![tapir_driver_msb](tapir_driver_msb.png)

### 7.3 Sampling halves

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

![tapir_sample_msb](tapir_sample_msb.png)

### 7.4 Comparator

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

![tapir_comparator](tapir_comparator.png)

## 8 Corner crossings

The locked corners pair slow transistors with a cold, low supply and fast ones
with a hot, high supply. The shortest bench of each block and the calibrate
bench were also run once at four crossings that take the other ends of the
ranges and set the passives against the transistors, outside CI, by
`make crossings` (`signoff sim bench/crossings.toml BENCH --corner CORNER
--samples 0`). The full tables, with all rows and the CPU time of each run,
are in [Corner crossings](crossings.md). Table 8.1 gives the main figures.

| Crossing     | MOS, vdd, temperature, passives | comparator_noise | sample_device_stress, boosted nodes | boundary_raw | boundary_calibrated |
|--------------|---------------------------------|------------------|-------------------------------------|--------------|---------------------|
| ss_cold_1v32 | ss, 1.32 V, -20 C, wcs          | 0.157 mV         | 1.151 V                             | +0.013 LSB   | +0.013 LSB          |
| ff_hot_1v08  | ff, 1.08 V, 85 C, bcs           | 0.192 mV         | 1.068 V                             | +0.471 LSB   | +0.255 LSB          |
| ss_cold_bcs  | ss, 1.08 V, -20 C, bcs          | 0.186 mV         | 1.070 V                             | +0.388 LSB   | +0.087 LSB          |
| ff_hot_wcs   | ff, 1.32 V, 85 C, wcs           | 0.167 mV         | 1.082 V                             | +0.007 LSB   | +0.008 LSB          |

The noise and sample figures are schematic runs. The calibrate figures come
from the whole converter with the CDAC extracted from its drawn layout. These
runs were made with the six-bit trim, the boost rail and the trimmed
comparator bias, before the latch offset cut, the stronger fill device of the
boost rail and the calibrate bench's later read times, and were not made
again. All rows are met at the four crossings, and calibration takes 69
cycles at each. sample_device_stress, which the former bootstrap missed at
the two crossings with a 1.32 V supply (1.341 V and 1.343 V), is met there.

The same document records the boundary ramp (`make boundary-ramp`, tt, CDAC
extracted), which reads the boundary step from the converter's code
transitions across codes 31 to 33, independently of the test port. It read
-0.188 LSB against -0.205 LSB from the test port in the same run, a difference
inside the ramp's resolution of about 0.1 LSB. That run was made on the
five-bit trim and was not made again. The same document also records the
drift of the floating trim plates near full scale at ff_hot (`make
trim-leakage`), at most 0.083 LSB at trim code 0 and under 0.01 LSB at the
codes that calibration reaches.

The references reach the macro through a source impedance that the sensor
sets, and the macro holds no reference decoupling of its own. `make
reference-sweep` converts the eight full-mode DC levels at tt with 10, 100
and 300 ohm in series with each reference, each after its own calibration
(Corner crossings, section 6). The worst error after removing the mid-scale
offset is 0, 1 and 1 LSB, so the DC levels stay within 1 LSB up to at least
300 ohm, the largest impedance swept (tt, CDAC extracted, other blocks
schematic).

## 9 Planted faults

Each planted fault is a patch that signoff applies to a copy of the project.
The design itself holds no switch for it. The first lines of each patch say
that it is a deliberate test bug. Table 9.1 gives the six faults and the row
that each must fail.

| Fault           | Configuration       | Patch                                 | Slip                                                                                                            | Must fail           |
|-----------------|---------------------|---------------------------------------|-----------------------------------------------------------------------------------------------------------------|---------------------|
| comparator_tail | signoff/tapir.toml  | tests/faults/comparator_noise.patch   | full-mode preamplifier tail xmt of tapir_comparator drawn with fingers of 0.5 um for 5 um, a slipped decimal point, in the schematic and the drawn cell | comparator_noise    |
| controller_vote | signoff/tapir.toml  | tests/faults/controller_vote.patch    | the calibration vote takes any one of the three decisions as a 1, where two are needed                          | controller_bench    |
| cdac_unit       | signoff/tapir.toml  | tests/faults/cdac_unit.patch          | one unit of b9 in the second row of the layout's msb_map entered as bit 8, so b9 holds 15 units and b8 9        | model_inl           |
| standby_park    | signoff/tapir.toml  | tests/faults/standby_park.patch       | the bit 8 driver of tapir_driver_msb wired to the plain enable, park left out of it, in the schematic and the drawn half | standby_park_plates |
| layout_strap    | signoff/cdac.toml   | tests/faults/layout_strap.patch       | one unit of LSB bit 3 in the second row of the layout's lsb_map entered as bit 4, so b4 holds 17 units and b3 7 | LVS                 |
| park_enable     | signoff/driver.toml | tests/faults/driver_park_enable.patch | bit 8 of the drawn MSB driver half entered on the plain enable tracks, the schematic left right                | LVS                 |

Without comparator noise the three decisions of a trial agree, so only the
vote cases of the controller bench, which flip decisions on purpose, see
controller_vote. The converter's benches simulate the driver halves and the
comparator from their extractions, so standby_park and comparator_tail patch
the drawing as well as the schematic, as a slip carried into the drawing
would look. The parked bit 8
plate then floats through the track phase and moves with the top plate when
it is released, 411 mV in the sample bench at tt (sample, drawn drivers, a
patched copy) against the row's 0.1 mV. In the whole CI run signoff applied
each of the six patches to a copy and each failed its row.

## 10 Open items

In the first trials of a full-scale input the top plates swing from about
-0.15 V to 1.37 V, which the arrays, the references and the code set. The
top-plate reset switches keep within the 1.32 V rating because their gates
float with the plate once they are off (design notes, sections 2.26 and
2.27). The trim switches of the CDAC face the same swing through their
deselected plates, which float with y. The dc_levels bench reads their
gates against their plates: 1.218 V at tt, 1.203 V at ss_cold and 1.405 V at
ff_hot against the 1.32 V rating (dc_levels, every analog block
extracted, `signoff run`). The miss at ff_hot stands in
`signoff/pending` as trim_switch_stress; floating gates like those of the
top-plate reset switches are the planned fix, not yet tried.

In full-scale conversions the sampling halves fail the 1.32 V rating too, in
the kick NMOS and pull-up PMOS of each top-plate generator (xkick, xpullup),
the PMOS of each half's hold inverter (xhold), and the inverters and clamp
NOR around the track-delay node c4, all of them at ff_hot and all but the
hold inverter at tt as well. No row holds them, because sample_device_stress
reads only the boosted nodes of the gate generators, and they stand in
`signoff/pending` as sample_logic_stress.

The blocks are not yet placed into the column, so the wiring between them
is in no simulated netlist. This stands in `signoff/pending` as
column_assembly.

With the comparator simulated from its extraction, the analog blocks draw
41.12 uW in the full mode and 25.05 uW in standby at tt, so the standby
ratio is 0.609 against its 0.6, and the full mode is 1.12 uW over the 40 uW
that the design aims at (section 6.1). Halving the vcm generator's current
in standby, where an 8-bit result tolerates a slower vcm, would save about
1.6 uW there; it is planned and not yet tried. Both stand in
`signoff/pending`.

The planted case calibrate_33 ends on code 32 against its 33, because it is
aimed so that both searches end on one code, which holds only with no
offset at the top plates; with the extracted comparator the two searches
part and the fit lands one code lower, 0.120 LSB from the boundary. The case
stays as aimed, and its code row is a listed miss in `signoff/pending`.

CI takes more CPU time than its budget of 180 CPU-minutes (README, section
4).

The boost rails of the sampling halves are filled from vrefp. Their
reservoirs give the charge at the start of each conversion, and the fill
devices take it from vrefp as a smooth current through the bit cycles. It does
not depend on the input code.
