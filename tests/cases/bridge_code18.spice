* ==============================================================================
* bridge_code18.spice : extra coupling across both bridges, best code 18
* ==============================================================================

* Routing that couples x to y adds to the bridge, so the LSB side grows heavy
* and calibration must add trim. At 0.63 LSB per fF of bridge, 0.7f moves E
* down by about 0.44 LSB, which puts the first code with E above zero at 19
* on the drawn cell (cdac_trim, tt, extracted), so the search keeps 18.
xcase_p xadc.xcore.y_p xadc.xcore.x_p cparasitic c=0.7f
xcase_n xadc.xcore.y_n xadc.xcore.x_n cparasitic c=0.7f
