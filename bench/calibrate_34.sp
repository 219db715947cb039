tapir-column calibrate: extra bridge coupling, final trim code 34
* ==============================================================================
* calibrate_34.sp : calibration with a case that moves the final code to 34
* ==============================================================================

.include ../tests/cases/bridge_code34.spice
.include calibrate.inc
