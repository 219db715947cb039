* ==============================================================================
* bridge_code33.spice : extra coupling across both bridges, final code 33
* ==============================================================================

* Coupling from x to y adds to the bridge (57.9 fF), so the LSB side grows
* heavy and calibration must add trim. E' = (E + 31) Cb / (Cb + C) - 31 on
* the committed table (cdac_trim, tt, extracted), about 0.54 LSB per fF near
* code 32. With 0.57f, E'(32) = -0.124 and E'(33) = +0.127 LSB, so the
* crossing sits mid-step and both searches end on t = 32.
* fit(32, 32): the mean midpoint is (E(32) + E(33)) / 2 = +0.307 LSB, equally
* far from E(32) = +0.180 and E(33) = +0.434, and the tie goes up to code 33.
xcase_p xadc.xcore.y_p xadc.xcore.x_p cparasitic c=0.57f
xcase_n xadc.xcore.y_n xadc.xcore.x_n cparasitic c=0.57f
