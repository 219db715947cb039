tapir-column calibrate: extra bridge coupling, best trim code 18
* ==============================================================================
* calibrate_18.sp : calibration with a case that moves the best code to 18
* ==============================================================================

.include ../tests/cases/bridge_code18.spice
.include calibrate.inc
