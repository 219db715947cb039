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
clock edge. XSPICE cuts trtol to 1 as soon as the deck holds a code model.
`xtrtol=7` in the spice options gives the analog devices back their usual
truncation tolerance and halved the time points. The drivers lost their
NAND and NOR pre-logic (see 2.1) and the trim plates their PMOS reset half,
which took 130 of the 570 MOS devices out.

## 2 Blocks

### 2.1 Bottom-plate drivers

The first drivers had a NAND and a NOR ahead of each output pair, ten devices
a bit. The controller already gives the complement code (dac_n), so each side
now takes the other side's code and drives a stacked tri-state inverter of
four devices, with the enable pair next to the plate.

### 2.2 Trim plates below ground

In the first calibration run a selected trim plate dipped to -0.23 V while y
fell 0.6 V in about 1 ns, because the 1 um select switch left R Ct at
0.24 ns on the 8 Ct plate. The select switches now scale with the plate
(6, 3, 1.5, 0.8 and 0.4 um), near 80 ps each.
