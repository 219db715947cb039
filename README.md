# tapir-column

tapir-column is a 10-bit, 1 MS/s differential SAR ADC for a column-parallel
CMOS image sensor, one converter shared by a group of pixel columns, on IHP
SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). Each input
is sampled on the bottom plates of a split CDAC whose 5-bit MSB array is coupled
to a 5-bit LSB array through a bridge capacitor. After reset the converter
compares one MSB unit against the whole LSB array plus one LSB, in two binary
searches with a majority of three decisions per trial, and sets a 5-bit
cap_cmim trim array on the LSB side before it converts any pixel. Full scale is
1.6 Vpp differential between the references of 0.2 V and 1.0 V, so one LSB is
1.5625 mV. The clock is 14 MHz and a conversion takes 14 cycles.
The positive-side CDAC is drawn in Magic from the kit's generators, and its
extracted netlist stands for the CDAC of both sides in every whole-circuit
bench.

## 1 Block diagram

```
                 vrefp vrefn                               vrefp vrefn
                    |    |                                    |    |
 dac_n[10:0] -> tapir_driver (P) --b_p--+        +--b_n-- tapir_driver (N) <- dac_p[10:0]
                                        |        |
 vin_p -> tapir_sample -------------b_p-+        +-b_n------------ tapir_sample <- vin_n
          (bootstrap, top reset, vcm)   |        |
                                 tapir_cdac (P) tapir_cdac (N) <- trim[4:0]
                                   x_p  y_p        x_n  y_n
                                    |               |
                                    +--> tapir_comparator --> comp --> tapir_ctrl (SystemVerilog)
```

The cells are hand-written SPICE under `spice/`, and `layout/tapir_cdac.tcl`
draws tapir_cdac. The table below lists them.

| Cell | Contents |
|---|---|
| tapir_sample | two bootstrap gate generators, 22 main switches, four top-plate reset switches, the vcm generator |
| tapir_cdac | MSB array 16 8 4 2 1 Cu on x, bridge, LSB array 16 8 4 2 1 Cu and the extra unit on y, trim array 16 8 4 2 1 Ct with its plate switches |
| tapir_driver | 11 stacked tri-state inverters between vrefp and vrefn, fed with the complement code |
| tapir_comparator | rsil-loaded NMOS preamplifier, beta-multiplier bias with start-up, StrongARM latch, SR latch |
| tapir_core | top level of the cells, with kit buffers for the controller's outputs, and tapir_adc with the controller in d_cosim |

The controller `rtl/tapir_ctrl.sv` runs in ngspice through d_cosim and a
Verilator library that `make cosim` builds with `ngspice vlnggen`.

## 2 Results

The figures below come from schematic runs of the benches in
`signoff/tapir.toml` at the design as committed, one bench at one corner each
(`signoff sim signoff/tapir.toml BENCH --corner CORNER`). The behavioural model
is not built yet, so no figure comes from it, and no layout is drawn yet, so
none comes from extraction. Rows under a limit of the specification come
first, then the project's own rows.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| boundary_calibrated | within 0.5 LSB | -0.085 LSB | -0.108 LSB | -0.045 LSB | calibrate |
| boundary_calibrated_mismatch | within 0.5 LSB | -0.096 to +0.055 LSB, 6 seeds | | | calibrate |
| boundary_raw | reported | -0.085 LSB | -0.108 LSB | -0.045 LSB | calibrate |
| calibration_cycles | 80 cycles | 51 | 51 | 51 | calibrate |
| dc_levels | 2 LSB | 0 LSB | 0 LSB | 0 LSB | dc_levels |
| midscale_offset | reported | 1.17 LSB sigma, 8 seeds | | | offset |
| conversion_tt | 56 dB | 62.1 dB | (61.9 dB) | (62.4 dB) | convert |
| conversion_corners | 2 LSB | 0.52 LSB | 0.67 LSB | 0.45 LSB | convert |
| comparator_noise | 0.4 mV | 0.170 mV | 0.169 mV | 0.180 mV | noise |
| comparator_noise_stretch | 0.25 mV | 0.170 mV | 0.169 mV | 0.180 mV | noise |
| power | 120 uW | 65.3 uW | | | power |
| bias_startup | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | startup |
| controller_bench | 0 failures | 0 of 459 890 checks | | | controller |
| trim_plates_calibrate | above -0.1 V | +3.7 mV (-34 mV over 6 seeds) | +3.2 mV | +4.5 mV | calibrate |
| trim_plates_convert | above -0.1 V | +3.7 mV | +3.2 mV | +4.5 mV | convert |
| calibrate_case17_code, _step | 17, within 0.5 LSB | 17, -0.153 LSB | | | calibrate_17 |
| calibrate_case18_code, _step | 18, within 0.5 LSB | 18, -0.175 LSB | | | calibrate_18 |
| comparator_offset | reported | 1.21 mV sigma, 8 seeds | | | offset |
| bias_startup_level | 0.8 to 1.2 | 1.00 | 1.00 | 1.00 | startup |
| comparator_decisions | 0 wrong | 0 | 0 | 0 | comparator |
| sample_tracking | 0.2 mV | 0.008 mV | 0.006 mV | 0.023 mV | sample |
| sample_top_reset | 0.2 mV | 0.024 mV | 0.021 mV | 0.029 mV | sample |
| sample_order | 0.2 ns | 0.92 ns | 1.25 ns | 0.78 ns | sample |
| sample_gate_drive | 1.32 V | 1.106 V | 0.997 V | 1.211 V | sample |
| sample_device_stress | 1.32 V | 1.217 V | 1.107 V | 1.337 V (missed) | sample |
| cosim_order | 0 words | 0 | | | cosim_order |

conversion_tt is held at the typical corner only, and the figures in
parentheses are the same bench's SNDR at the other corners. The convert bench
makes two runs, calibration and 16 conversions from reset, then 16 more
conversions of the same sine with the trim code preloaded, and fits one sine
to the 32 codes. The figure `doc/convert_tt.png`, written by
`model/plot_convert.py` from the convert run at tt, shows the codes against the
fitted sine. The model rows (model_sndr, model_inl, model_agreement), the
controller's reset test and its flow rows are not built yet and stand in
`signoff/pending`, with every other row or part still open.

The CPU time of each bench at the typical corner, on one core, is given in the
table below (`signoff sim`, user time on this machine). No single ngspice run
took more than 330 s in these runs. A whole run of `.ci/run` in a fresh clone
with an empty HOME took 21 minutes on 8 cores (7520 s of CPU) and ended in
SIGNOFF OPEN, every failing item standing in `signoff/pending`.

| Bench | CPU time |
|---|---|
| convert | 598 s, in two runs of 324 s and 273 s |
| offset | 286 s per seed, 8 seeds |
| dc_levels | 271 s, in two runs |
| calibrate, calibrate_17, calibrate_18 | 97 s, 89 s, 93 s |
| power | 77 s |
| startup | 32 s |
| sample | 20 s |
| controller | 9 s |
| comparator, noise, cosim_order | 2.5 s, 1.5 s, 1.3 s |

## 3 Use

The tools are the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Verilator,
Python 3 with the packages of `requirements.txt`, and the sign-off command
`signoff`, which judges every row of the specification from the benches of
`signoff/tapir.toml`. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`.

The command below runs the whole converter at the typical corner on a 490 kHz
sine and writes `build/demo/convert_tt.png`.

    make demo

The command below is the test that CI runs. It builds the controller library
and the controller testbench from source, runs the unit tests, prints the
rsil table below, then runs `signoff run` whole on each configuration in
`signoff/` and prints `signoff/pending`.

    make test

The command below prints the squares and an estimate of the drawn area of
every rsil resistor, cell by cell, from the kit's rsil rules.

    make rsil
