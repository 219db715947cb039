tapir-column calibrate: bridge 4.7 fF large on both sides
* ==============================================================================
* calibrate_bridge.sp : calibration with a bridge about 2 LSB large
* ==============================================================================

.include ../tests/cases/bridge_plus_4p7f.spice
.include calibrate.inc
