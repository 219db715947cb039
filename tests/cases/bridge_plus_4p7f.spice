* ==============================================================================
* bridge_plus_4p7f.spice : both bridges drawn 4.7 fF large
* ==============================================================================

* A second MIM of 1.72 um x 1.72 um (1.5 fF/um2 and 0.04 fF/um of edge,
* 4.71 fF) stands beside each bridge, top plate on y as the bridge's own.
* At 0.63 LSB per fF the LSB side reads about 3 LSB heavy at the reset code,
* so calibration must climb most of the way to code 31.
xcase_p xadc.xcore.y_p xadc.xcore.x_p cap_cmim w=1.72u l=1.72u
xcase_n xadc.xcore.y_n xadc.xcore.x_n cap_cmim w=1.72u l=1.72u
