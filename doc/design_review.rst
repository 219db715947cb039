.. ==============================================================================
.. design_review.rst : findings of the plan's review and the runs that cover them
.. ==============================================================================

Design review
=============

1 Findings
----------

The plan of the converter was reviewed before design work, and a second reading
of the plan against the specification followed. The table below lists each
finding with its failing case, its severity, the fix and the run that covers
it. A run named here is a bench of ``signoff/tapir.toml`` unless it says
otherwise, and a unit test is one of ``tests/test_model.py``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At trim code 16 the deselected trim plates float at 0 V. An LSB array
       step of 0.8 V pulls them below ground, the off NMOS clamps them, and
       the falling side reads 0.5 to 1 LSB light in both searches.
     - high
     - A deselected plate is reset to vcm while top_rst is high. A selected
       plate is held at vcm too, through the same transmission gate, because
       a plate dropped from the code at a trial boundary otherwise starts
       from vss and follows y below ground before the reset.
     - Rows trim_plates_calibrate and trim_plates_convert (calibrate and
       convert print trim_plate_min_v). Benches calibrate_33 and calibrate_34
       with the cases ``tests/cases/bridge_code33.spice`` and
       ``bridge_code34.spice``. Row model_agreement (agreement) compares the
       model with the whole converter's test-port reading at trim codes 0,
       8, 16, 24 and 31 at every corner.
   * - F2
     - One decision per trim trial is as noisy as one trim step, so a few
       percent of parts end outside 0.5 LSB.
     - medium
     - Each trial takes the majority of three decisions on the same held
       state, 50 cycles in all.
     - Controller bench (vote sequence, cycle count), row
       calibration_cycles. The model bench prints the fraction of 10 000
       seeded calibrations outside 0.5 LSB (calibration_outside_extracted).
   * - F3
     - The SNDR budget left out the attenuation k, the test level and the
       worst mismatch draw, so 0.4 mV of comparator noise gives about 56 dB.
     - high
     - 0.25 mV at every corner is the design number of the comparator.
     - Row comparator_noise and its stretch row at 0.25 mV. The model bench
       prints k and every term of the budget in LSB squared, and ``make
       model-noise`` runs it with the noise forced to 0.4 mV at ss_cold and
       ff_hot. The unit tests of the model give 61.5 dB for an ideal
       converter and four times the noise power in LSB squared at k = 0.5.
   * - F4
     - An rsil divider for vcm and a tail reference from vdd need about
       10 000 um2 of rsil, some 200 um of a 52 um column.
     - medium
     - vcm comes from long-channel diode-connected devices between the
       references. The tail bias is a beta multiplier with a few kOhm of rsil
       and a start-up circuit.
     - Rows bias_startup and bias_startup_level (startup). ``make rsil``
       prints the squares and drawn area of every rsil: 6639 squares and
       about 2410 um2 in tapir_comparator, the only cell with rsil.
   * - F5
     - With 1.5 mV of offset the trim range barely covers three sigma.
     - medium
     - Input pair of at least 24 um2 per device, latch offset below 0.7 mV
       referred to the preamplifier input.
     - Row comparator_offset (offset prints cmp_offset_mv over eight
       samples) and row boundary_calibrated_mismatch.
   * - F6
     - The test port and the calibration drive the same switches, so an
       error that both share can hide.
     - medium
     - A fine ramp across the boundary codes 31 to 33 reads the boundary step
       from code transitions.
     - ``make boundary-ramp`` (outside CI) prints the step from the ramp
       beside the test-port reading of the same run, and the crossings
       document records both.
   * - R1
     - The model can pass INL and SNDR with nominal 16:8:4:2:1 weights while
       routing in the drawn CDAC makes bit 9 1.67 LSB heavy, so INL misses
       1 LSB and SNDR falls near 55 dB.
     - high
     - The model takes the weight of every bottom plate from the extracted
       CDAC at each corner as its nominal weights before adding mismatch.
     - Bench cdac_trim of ``signoff/cdac.toml`` prints the weight of every
       bit of the extracted cell at each corner. The model bench runs the
       same sequence on the extracted cell at its corner and takes every
       weight as nominal (rows model_inl and model_sndr), and the planted
       fault cdac_unit, a unit of bit 9 drawn as bit 8, fails model_inl.
   * - R2
     - A beta multiplier that starts after neither ramp gives the same
       leakage current in both runs, so the ratio of the startup bench is
       1.0 with no bias.
     - high
     - The startup bench also prints bias_level, the current after the
       10 ns ramp over the working current of the same cell at that corner.
     - Row bias_startup_level, 0.8 to 1.2 at every corner.
   * - L1
     - E is not linear in the trim code, and a deselected trim plate still
       adds its capacitance in series with its plate parasitic, so the range
       about code 16 is -5.2 to +3.6 LSB. A raw error of 3 LSB leaves 1 to 7 %
       of parts outside 0.5 LSB after calibration.
     - high
     - The bridge is resized whenever the extracted \|E(16)\| exceeds 1 LSB,
       from the measured E. The range is stated from the extracted E(code)
       table.
     - Bench cdac_trim of ``signoff/cdac.toml`` prints E at all 32 codes at
       every corner (rows cdac_untrimmed and cdac_trimmed). Row
       calibrate_bridge_step, with the case
       ``tests/cases/bridge_plus_4p7f.spice`` that draws both bridges 4.7 fF
       large. The model bench prints the fraction of 10 000 calibrations
       outside 0.5 LSB at raw errors of -3 to +3 LSB.
   * - L2
     - Capacitance from x to y adds to the bridge at -0.63 LSB per fF, 31
       times the effect of C_Y. A 100 um run of x beside y on TopMetal1 is
       about 8 fF and leaves every part at -1 LSB even at code 31.
     - medium-high
     - C_xy, every x to y capacitance but the bridge device, stays below
       1 fF. x and y are routed apart with their ports on the edge that faces
       tapir_sample, and extraction keeps coupling capacitance.
     - Row cdac_xy_coupling of ``signoff/cdac.toml`` (cdac_trim prints
       c_xy_ff from the extracted netlist).
   * - L3
     - With a linear trim and only weighted bottom-plate steps, the model
       cannot follow the trim code and misses the transistors by 0.38 and
       0.86 LSB at codes 0 and 31.
     - high
     - The model holds node y, and each LSB weight is C_i Cb / (Cb + C_Y(code))
       with Cb, C_Y(16) and C_trim(code) from the cell bench.
     - cdac_trim prints the LSB array weight at all 32 codes. A unit test of
       the model reads the schematic cell's table
       (``tests/cases/cdac_trim_schematic_tt.txt``) and gives -5.26, -0.08
       and +3.56 LSB at codes 0, 16 and 31. Row model_agreement at codes 0,
       8, 16, 24 and 31.
   * - L4
     - The cell alone lacks the 4.7 fF that the top-plate reset switches add
       to y (+0.095 LSB at every code), and the model's offset sigma has no
       run at the corner behind it.
     - medium
     - cdac_trim loads x and y with the top-plate reset switches of
       tapir_sample. The model bench measures the loads by .ac and the offset
       sigma from seeded runs at the corner.
     - Bench cdac_trim. The model bench prints y_load_ff, the load that it
       added (y_load_added_ff) and offset_sigma_mv from 16 seeded
       comparators at its corner, and row model_agreement holds at code 16.
   * - L5
     - The sampled noise is frozen on x, behind which the LSB array sits
       through the bridge, so kT/C uses C_x, not the total.
     - low
     - kT/C_x, with C_x from the extracted cell and its loads.
     - A unit test of the model with only kT/C on gives sqrt(kT/C_x) over k
       at each input, and the model bench prints c_x_ff and ktc_lsb2.
