Crossings of the ranges
=======================

The locked corners put slow transistors at low supply and fast ones at high supply, with the
passives on the matching side. ``make crossings`` runs the benches at four further points
inside the specified ranges (corners in bench/crossings.toml), outside CI. The figures below
come from that run on the circuits of commit cfcff59 on 2026-12-26, with the OTA and CMFB
extracted from their layouts and the other blocks as schematic netlists, the modes included.
The run shared the machine with a sign-off run, and the benches that ran last (testmode at
ss_cold_high and ff_passive_slow, the test mode at a gain of four with CDS, inl at gains one and
four at ss_cold_high and ff_hot_low, mode_change and overrange) did not finish within signoff's
30-minute time-out. They are marked not run and were not run again. Mismatch was not run at
these points.

The rows on the gain at the swing ends and on the four phase margins come from a later run,
``signoff sim`` of ota_ac, ota_loop, cm_loop and mode_loop at these four points on commit
2f92181 (regrouped ota and cmfb, schematic bias and sampler), which reads the gain with the
common-mode loop closed at AC, as the CMFB capacitors hold it in the amplification phase, and
combines the double injection as 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti). The figures of those
rows in the cfcff59 run came from the former measurements and are withdrawn.

The gain at the swing ends fails the 66 dB of the gain_swing rows at both 2.7 V hot points:
57.7 dB at ss_passive_fast (ss transistors with the bcs passives) and 61.6 dB at ff_hot_low.
It fails at the locked corner ff_hot too (60.8 dB), where the NMOS cascode on the side at
0.6 V has left saturation. The CDS phase margin with the SAR load fails its 60 deg at
ss_passive_fast (57.4 deg) and holds with 1.2 deg to spare at ff_hot_low. Both misses are
listed in signoff/pending. Every other row that ran held at all four points.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_cold_high (ss, 3.6 V, -40 C, passives wcs)
     - ff_hot_low (ff, 2.7 V, 125 C, passives bcs)
     - ss_passive_fast (ss, 2.7 V, 125 C, passives bcs)
     - ff_passive_slow (ff, 3.6 V, -40 C, passives wcs)
   * - settling (ns, at most 200)
     - 111.8
     - 72.0
     - 75.5
     - 110.4
   * - dc_gain (dB, at least 66)
     - 74.8
     - 75.6
     - 75.6
     - 74.7
   * - gain at the swing ends (dB, at least 66)
     - 72.6
     - **61.6**
     - **57.7**
     - 72.7
   * - output_cm (mV, within 15)
     - 1.76
     - 3.04
     - 3.63
     - 1.13
   * - inl (% FS, at most 0.05)
     - 0.0009
     - 0.0101
     - 0.0165
     - 0.0011
   * - offset, nominal devices (mV, within 8)
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.0001
   * - noise at 125 C (uVrms, at most 300)
     - 253.3
     - 279.4
     - 282.4
     - 251.9
   * - supply current (mA)
     - 0.337
     - 0.688
     - 0.717
     - 0.327
   * - function (% FS, at most 1)
     - 0.038
     - 0.053
     - 0.063
     - 0.038
   * - dm_phase_margin (deg, at least 60)
     - 87.7
     - 87.9
     - 88.4
     - 87.6
   * - cm_phase_margin (deg, at least 45)
     - 82.1
     - 78.4
     - 73.5
     - 84.6
   * - startup (us, at most 5)
     - 1.60
     - 1.95
     - 1.92
     - 1.60
   * - control_nonoverlap (ns, at least 1.5)
     - 3.06
     - 3.69
     - 4.38
     - 2.62
   * - control_decode (errors)
     - 0
     - 0
     - 0
     - 0
   * - test_mode (done)
     - not run
     - 1
     - 1
     - not run
   * - testmode_readings (mV, at most 5)
     - not run
     - 0.53
     - 0.79
     - not run
   * - testmode_levels (mV, at most 25)
     - not run
     - 5.85
     - 4.99
     - not run
   * - test_pin_cm (mV, stretch, within 5)
     - not run
     - -1.88
     - -2.01
     - not run

The supply current is listed for information, because the specification bounds it at tt only.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_cold_high (ss, 3.6 V, -40 C, passives wcs)
     - ff_hot_low (ff, 2.7 V, 125 C, passives bcs)
     - ss_passive_fast (ss, 2.7 V, 125 C, passives bcs)
     - ff_passive_slow (ff, 3.6 V, -40 C, passives wcs)
   * - settling_sar, gains two and four (ns, at most 200)
     - 159.5
     - 101.4
     - 104.6
     - 158.8
   * - settling_sar_gain1 (ns, at most 200)
     - 77.5
     - 42.4
     - 44.1
     - 77.9
   * - settling_sar_cds (ns, at most 200)
     - 141.7
     - 86.4
     - 89.0
     - 141.7
   * - function_gain4 (% FS, at most 1)
     - 0.051
     - 0.071
     - 0.083
     - 0.050
   * - function_gain1 (% FS, at most 1)
     - 0.013
     - 0.018
     - 0.021
     - 0.013
   * - gain_error_modes, worst of gains one and four (%, stretch)
     - -0.101
     - -0.136
     - -0.157
     - -0.100
   * - inl_modes, worst of gains one and four (% FS, at most 0.05)
     - not run
     - not run
     - 0.0216
     - 0.0014
   * - noise_modes (uVrms at the input, at most 150)
     - 125.5
     - 139.4
     - 143.1
     - 124.1
   * - noise_cds (uVrms at the input, at most 200)
     - 167.7
     - 182.0
     - 180.8
     - 167.4
   * - dm_phase_margin_gain1 (deg, at least 60)
     - 66.6
     - 65.6
     - 63.5
     - 66.0
   * - dm_phase_margin_cds (deg, at least 60)
     - 77.4
     - 61.2
     - **57.4**
     - 78.3
   * - cds_offset (mV, within 0.5)
     - -0.0008
     - -0.0002
     - -0.0001
     - -0.0008

Over-range sample
-----------------

bench/overrange.sp samples INP at the supply and INN at 0 V at a gain of four, then
+0.3 V differential, and compares the sample after the over-range one with a later sample of
the same input. In this run it did not finish. An earlier run of the same deck with
``signoff sim`` at ss_cold_high and ff_passive_slow (both 3.6 V), on the circuits of commit
908de62 with a start of the rig that differed only in how the first operating point held
VCMFB, took XP down to -0.90 and -0.87 V in the over-range phase 2, and the next sample was
within 0.038 and 0.031% of the later one (0.05% is the settling accuracy).

The over-range bench was run again at all four crossings with ``signoff sim`` on the circuits
of commit 3dc417a (regrouped ota and cmfb, lshift_static), once with the present control
and once with a lean control of 282 transistors that is not in this release (Design failures,
Lean control and the operating point). With the present control the first operating point
failed at ff_passive_slow (dynamic gmin, true gmin and source stepping), so that point gave no
figure; ss_cold_high converged in an operating-point run and was not run through.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 19 19

   * - Crossing
     - XP low, lean control (V)
     - Next sample off the later one, present control
     - Next sample off the later one, lean control
     - Differential output of the over-range sample, lean control (V)
   * - ss_cold_high (3.6 V)
     - -0.898
     - not run
     - 0.037%
     - 3.240
   * - ff_hot_low (2.7 V)
     - -0.160
     - 0.074%
     - 0.073%
     - 2.565
   * - ss_passive_fast (2.7 V)
     - -0.162
     - 0.111%
     - 0.110%
     - 2.556
   * - ff_passive_slow (3.6 V)
     - -0.868
     - no operating point
     - 0.030%
     - 3.215

At the two 2.7 V hot crossings the sample after an over-range one is 0.07 and 0.11% off a
later sample of the same input, above the 0.05% settling accuracy, with either control. The
differential output of the over-range sample clips near 2.56 V there, and the recovery takes more than one cycle. The
miss is listed in signoff/pending.
