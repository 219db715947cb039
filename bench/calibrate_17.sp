tapir-column calibrate: extra bridge coupling, best trim code 17
* ==============================================================================
* calibrate_17.sp : calibration with a case that moves the best code to 17
* ==============================================================================

.include ../tests/cases/bridge_code17.spice
.include calibrate.inc
