tapir-column calibrate: extra bridge coupling, final trim code 33
* ==============================================================================
* calibrate_33.sp : calibration with a case that moves the final code to 33
* ==============================================================================

.include ../tests/cases/bridge_code33.spice
.include calibrate.inc
