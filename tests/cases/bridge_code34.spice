* ==============================================================================
* bridge_code34.spice : extra coupling across both bridges, final code 34
* ==============================================================================

* Coupling from x to y adds to the bridge (57.9 fF), so the LSB side grows
* heavy and calibration must add trim. E' = (E + 31) Cb / (Cb + C) - 31 on
* the committed table (cdac_trim, tt, extracted), about 0.54 LSB per fF near
* code 32. With 1.03f, E'(33) = -0.116 and E'(34) = +0.121 LSB, so the
* crossing sits mid-step and both searches end on t = 33.
* fit(33, 33): the mean midpoint is (E(33) + E(34)) / 2 = +0.554 LSB, equally
* far from E(33) = +0.434 and E(34) = +0.675, and the tie goes up to code 34.
xcase_p xadc.xcore.y_p xadc.xcore.x_p cparasitic c=1.03f
xcase_n xadc.xcore.y_n xadc.xcore.x_n cparasitic c=1.03f
