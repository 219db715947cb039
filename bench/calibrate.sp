tapir-column calibrate: boundary step before and after calibration
* ==============================================================================
* calibrate.sp : calibration with the estimated wire loads
* ==============================================================================

.include calibrate.inc
