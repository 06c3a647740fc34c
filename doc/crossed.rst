Crossed corners
===============

The three signed-off corners move process, supply, temperature and the passives together, with slow at ss, 1.62 V, -40 C and high R and C, and fast at ff, 1.98 V, 85 C and low R and C. ``make crossed`` runs every channel bench once more at eight crossings of the specification's ranges, through bench/crossed.toml, which adds these corners to signoff/kasbb.toml. Both OTAs are extracted, and the bias, the multiplexer and the stage networks are schematic, as in the signed-off run. The saturation margins come from the ota_op bench on the OTA schematic, since an extracted netlist renumbers its devices. The run takes about 40 minutes on eight threads and is not part of CI.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - R and C
   * - slow_hot
     - ss
     - 1.62
     - 85
     - high
   * - fast_cold
     - ff
     - 1.98
     - -40
     - low
   * - fast_hot_low
     - ff
     - 1.62
     - 85
     - low
   * - slow_cold_high
     - ss
     - 1.98
     - -40
     - high
   * - slow_fastrc
     - ss
     - 1.62
     - 85
     - low
   * - fast_slowrc
     - ff
     - 1.98
     - -40
     - high
   * - sf_cold
     - sf
     - 1.62
     - -40
     - typical
   * - fs_cold
     - fs
     - 1.62
     - -40
     - typical

Results
-------

The figures below come from the run after the CMFB change described in doc/failures.rst. Mismatch rows use the same seeds as the signed-off run, 30 samples for the offset and 20 for the test-pin match. The test-pin match was also run at 1.62 V at each corner. Its figures come from a transient at ngspice's default tolerances, which solve the input-short operating point only loosely, so they are approximate, and solved to convergence the match misses 100 uV at slow_hot. The -3 dB frequency is also given at both ends of the temperature range, which the f3db_temperature row asks for.

.. list-table:: Results at the crossed corners
   :header-rows: 1

   * - Figure
     - slow_hot
     - fast_cold
     - fast_hot_low
     - slow_cold_high
     - slow_fastrc
     - fast_slowrc
     - sf_cold
     - fs_cold
   * - -3 dB frequency (MHz)
     - 0.738
     - 1.296
     - 1.207
     - 0.789
     - 1.229
     - 0.776
     - 0.991
     - 0.992
   * - -3 dB frequency at -40 C and 85 C (MHz)
     - 0.788, 0.738
     - 1.296, 1.209
     - 1.294, 1.207
     - 0.789, 0.738
     - 1.316, 1.229
     - 0.776, 0.726
     - 0.991, 0.927
     - 0.992, 0.926
   * - OTA DC gain (dB)
     - 80.1
     - 86.2
     - 77.8
     - 87.3
     - 79.9
     - 86.5
     - 85.7
     - 85.6
   * - Phase margin, differential, stage 1 and 2 (deg)
     - 104, 95
     - 98, 88
     - 96, 87
     - 109, 98
     - 94, 85
     - 110, 100
     - 102, 93
     - 102, 93
   * - Phase margin, common mode, stage 1 and 2 (deg)
     - 74, 71
     - 72, 69
     - 68, 66
     - 79, 75
     - 65, 62
     - 81, 79
     - 71, 68
     - 74, 71
   * - CMFB settling (us)
     - 0.71
     - 0.47
     - 0.49
     - 0.69
     - 0.45
     - 0.74
     - 0.85
     - 0.68
   * - Two-tone IM3 (dBc)
     - -75.9
     - -92.4
     - -76.0
     - -91.0
     - -73.8
     - -94.8
     - -80.3
     - -74.2
   * - Input noise at 27 C and 85 C (uV)
     - 44.9, 52.7
     - 25.2, 28.7
     - 25.4, 29.1
     - 44.4, 52.1
     - 25.0, 28.4
     - 45.9, 54.1
     - 32.4, 37.4
     - 32.4, 37.5
   * - Input offset, sigma of 30 (mV)
     - 1.12
     - 1.14
     - 1.13
     - 1.14
     - 1.14
     - 1.12
     - 1.15
     - 1.14
   * - Test-pin offset match, worst of 20 (uV)
     - missed
     - 46.8
     - 72.0
     - 49.9
     - 72.9
     - 54.9
     - 42.5
     - 43.8
   * - Supply current (mA)
     - 1.36
     - 1.32
     - 1.35
     - 1.33
     - 1.36
     - 1.32
     - 1.27
     - 1.25
   * - Model -3 dB error (%)
     - 0.14
     - 0.27
     - 0.17
     - 0.14
     - 0.19
     - 0.15
     - 0.20
     - 0.18
   * - Least saturation margin in the OTA (mV)
     - 77
     - 281
     - 79
     - 277
     - 77
     - 281
     - 53
     - 163

Tuned corner
------------

After the banks gained their A and B sub-banks and two-way switches, ``make crossed CROSSED_BENCHES="ac tune" CROSSED_SAMPLES="--samples 0"`` was run again for the ac and tune benches only, at the eight corners, with both OTAs extracted. Each corner calibrates at -40, 27 and 85 C, then measures both ranges at the code found and holds that code at -40 and 85 C. The results of the other benches in the table above come from the run before the banks and have not been repeated.

.. list-table:: Tuned -3 dB frequency at the crossed corners, both ranges
   :header-rows: 1

   * - Corner
     - Code at -40, 27, 85 C
     - 1 MHz range at -40, 27, 85 C (MHz)
     - 2 MHz range at -40, 27, 85 C (MHz)
     - Code held, 1 MHz range (MHz)
     - Code held, 2 MHz range (MHz)
   * - slow_hot
     - 7, 5, 3
     - 1.004, 1.001, 0.997
     - 2.011, 1.988, 1.972
     - 0.937 to 1.068
     - 1.860 to 2.132
   * - fast_cold
     - 58, 55, 51
     - 1.008, 1.000, 1.001
     - 2.046, 2.016, 2.008
     - 0.942 to 1.071
     - 1.895 to 2.168
   * - fast_hot_low
     - 58, 55, 51
     - 1.007, 0.999, 0.999
     - 2.038, 2.009, 1.999
     - 0.940 to 1.069
     - 1.887 to 2.160
   * - slow_cold_high
     - 7, 5, 3
     - 1.006, 1.003, 0.999
     - 2.020, 1.996, 1.980
     - 0.939 to 1.070
     - 1.867 to 2.143
   * - slow_fastrc
     - 60, 56, 52
     - 1.006, 1.007, 1.008
     - 2.039, 2.028, 2.021
     - 0.941 to 1.077
     - 1.893 to 2.177
   * - fast_slowrc
     - 6, 4, 2
     - 1.005, 1.002, 0.998
     - 2.017, 1.991, 1.972
     - 0.937 to 1.070
     - 1.859 to 2.140
   * - sf_cold
     - 27, 25, 22
     - 1.007, 0.997, 0.998
     - 2.027, 1.994, 1.986
     - 0.941 to 1.068
     - 1.878 to 2.143
   * - fs_cold
     - 27, 24, 22
     - 1.007, 1.009, 0.996
     - 2.029, 2.016, 1.981
     - 0.939 to 1.068
     - 1.873 to 2.146

The tuned corner stays within 0.996 to 1.009 MHz in the 1 MHz range and 1.972 to 2.046 MHz in the 2 MHz range at every crossing, inside the rows of 0.97 to 1.03 MHz (with its stretch) and 1.94 to 2.06 MHz. The codes run from 2 (fast_slowrc at 85 C) to 60 (slow_fastrc at -40 C), so tune_code_margin holds its 2 LSB at every crossing, which the bank of 57 fixed units at the nominal value over 82 was chosen for (doc/failures.rst). The calibration takes 8.89 us at every crossing (tune bench).

What failed
-----------

Before the tuning loop, every row that the specification asks at every corner held at each crossed corner except the -3 dB window, which reached 0.738 MHz at ss with high R and C at 85 C and 1.296 MHz at ff with low R and C at -40 C, and 0.726 to 1.316 MHz where transistors and passives were crossed as well. The tuned corner now holds at every crossing in both ranges, and the bank keeps at least 2 LSB there (table above).

The first run found the CMFB error amplifier pair in triode at fast_hot_low, where the testmode row missed with 184.7 uV. The pair now sits in a well on vdd, and the first-stage loads and the CMFB diodes are low-vt. In the ota_op bench the pair keeps at least 167 mV over its saturation voltage at every crossed corner, and the error amplifier tail, at 53 mV at sf_cold, has the least. The testmode_offset_low_supply row runs that corner in CI.

The noise row is specified at typical only. Before the tuning loop, with high R and C, the input noise reached 52.1 to 54.1 uV at 85 C, because the resistor noise grows with R and the 10 kHz to 1 MHz band ran past the lowered corner. The noise bench has not been rerun at the crossed corners since.
