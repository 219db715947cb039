* ==============================================================================
* bridge_plus_4p7f.spice : both bridges drawn 4.7 fF large
* ==============================================================================

* A second MIM of 1.72 um x 1.72 um (1.5 fF/um2 and 0.04 fF/um of edge,
* 4.71 fF) stands beside each bridge, top plate on y as the bridge's own.
* E' = (E + 31) Cb / (Cb + C) - 31 on the committed table (cdac_trim, tt,
* extracted, Cb = 57.9 fF) gives -2.17 LSB at the reset code 32, so
* calibration must climb about ten codes. E'(42) = -0.03 and E'(43) = +0.13 LSB
* put the crossing at the foot of a step, so the final code is 42 or 43 and
* only the step error is held.
xcase_p xadc.xcore.y_p xadc.xcore.x_p cap_cmim w=1.72u l=1.72u
xcase_n xadc.xcore.y_n xadc.xcore.x_n cap_cmim w=1.72u l=1.72u
