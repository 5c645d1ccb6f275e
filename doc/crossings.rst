Crossings of the ranges
=======================

The locked corners put slow transistors at low supply and fast ones at high supply, with the
passives on the matching side. Four further points inside the specified ranges were run once
with every bench, outside CI, by ``make crossings`` (corners in bench/crossings.toml). The
figures below come from that run on commit 42a2f2b on 2026-12-25, with the OTA and CMFB
extracted from their layouts and the other blocks as schematic netlists. Every row of the
specification that has a bench held at all four points, and no block stopped working, so no
case was added as a row. The noise at ss_passive_fast, 285.1 uV, is the closest to its limit.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_cold_high (ss, 3.6 V, -40 C, passives wcs)
     - ff_hot_low (ff, 2.7 V, 125 C, passives bcs)
     - ss_passive_fast (ss, 2.7 V, 125 C, passives bcs)
     - ff_passive_slow (ff, 3.6 V, -40 C, passives wcs)
   * - settling (ns, at most 200)
     - 132.6
     - 83.4
     - 86.3
     - 131.4
   * - dc_gain (dB, at least 66)
     - 75.4
     - 76.5
     - 76.6
     - 75.3
   * - gain at the swing ends (dB, at least 66)
     - 73.6
     - 69.5
     - 68.4
     - 73.6
   * - output_cm (mV, within 15)
     - -0.50
     - -0.11
     - 0.54
     - -1.11
   * - inl (% FS, at most 0.05)
     - 0.0006
     - 0.0052
     - 0.0077
     - 0.0012
   * - offset, nominal devices (mV, within 8)
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.0001
   * - noise at 125 C (uVrms, at most 300)
     - 255.2
     - 282.0
     - 285.1
     - 253.7
   * - supply current (mA)
     - 0.258
     - 0.525
     - 0.545
     - 0.251
   * - function (% FS, at most 1)
     - 0.036
     - 0.043
     - 0.046
     - 0.036
   * - dm_phase_margin (deg, at least 60)
     - 97.4
     - 99.6
     - 99.5
     - 97.6
   * - cm_phase_margin (deg, at least 45)
     - 100.6
     - 98.5
     - 96.6
     - 100.1
   * - startup (us, at most 5)
     - 1.77
     - 2.06
     - 2.12
     - 1.72
   * - control_nonoverlap (ns, at least 1.5)
     - 3.45
     - 4.23
     - 5.08
     - 2.92
   * - control_decode (errors)
     - 0
     - 0
     - 0
     - 0
   * - testmode_readings (mV, at most 5)
     - 0.21
     - 0.53
     - 0.79
     - 0.15
   * - testmode_levels (mV, at most 25)
     - 8.39
     - 7.67
     - 6.77
     - 8.95
   * - test_pin_cm (mV, stretch, within 5)
     - -2.46
     - -2.19
     - -2.33
     - -2.42

The supply current is listed for information, because the specification bounds it at tt
only. Mismatch was not run at these points.

Benches added or changed later
------------------------------

The output_cm figures above come from the two-cycle stage_cm bench, which read about 2.4 mV
low (doc/failures.rst), and the testmode figures from a bench whose logic inputs were typed
out. Once the sequencer, the four-cycle stage_cm bench and the model bench were in place, those
three benches were run again at the four points with ``signoff sim`` (a copy of the
configuration with bench/crossings.toml appended, as ``make crossings`` makes it) on the
circuits of commit f8357f5 on 2026-12-25, with the OTA and CMFB extracted. Every row held, and
done was 1 at every point.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_passive_fast
     - ff_passive_slow
   * - output_cm (mV, within 15)
     - 1.69
     - 2.55
     - 3.18
     - 1.07
   * - test_mode (done)
     - 1
     - 1
     - 1
     - 1
   * - testmode_readings (mV, at most 5)
     - 0.21
     - 0.53
     - 0.79
     - 0.15
   * - testmode_levels (mV, at most 25)
     - 8.45
     - 7.74
     - 6.85
     - 9.02
   * - test_pin_cm (mV, stretch, within 5)
     - -2.46
     - -2.19
     - -2.33
     - -2.42
   * - model_agreement (mV, at most 1)
     - 0.009
     - 0.097
     - 0.185
     - 0.006
   * - thd (dBc, stretch, at most -70)
     - -98.9
     - -87.4
     - -84.8
     - -99.4
