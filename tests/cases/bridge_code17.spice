* ==============================================================================
* bridge_code17.spice : extra coupling across both bridges, best code 17
* ==============================================================================

* Routing that couples x to y adds to the bridge, so the LSB side grows heavy
* and calibration must add trim. At 0.63 LSB per fF of bridge and 0.29 LSB
* a trim step, 0.5f moves the best code from 16 to 17.
xcase_p xadc.xcore.y_p xadc.xcore.x_p cparasitic c=0.5f
xcase_n xadc.xcore.y_n xadc.xcore.x_n cparasitic c=0.5f
