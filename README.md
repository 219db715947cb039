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

The cells are hand-written SPICE under `spice/`. The table below lists them.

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

RESULTS_TABLE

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
and the controller testbench from source, runs the unit tests, then runs
`signoff run` whole on each configuration in `signoff/`.

    make test
