* ==============================================================================
* bridge_code18.spice : extra coupling across both bridges, best code 18
* ==============================================================================

* Routing that couples x to y adds to the bridge, so the LSB side grows heavy
* and calibration must add trim. At 0.63 LSB per fF of bridge and 0.29 LSB
* a trim step, 1.0f moves the best code from 16 to 18.
xcase_p xadc.xcore.y_p xadc.xcore.x_p cparasitic c=1.0f
xcase_n xadc.xcore.y_n xadc.xcore.x_n cparasitic c=1.0f
