.. ===========================================================================
.. corners.rst             short benches at crossed corners
.. ===========================================================================

=====================================
thule-null crossed corners
=====================================

1. Crossings
============

The locked corners tie slow process to low supply, cold and high resistors
and capacitors, and fast process to the opposite. The supply and temperature
ranges of the specification also allow the crossings below, which set the
passives against the transistors. They are declared in
``corners/crossed.toml``, which includes ``signoff/thule_null.toml``, so every
cell, bench and row is the one that sign-off uses. ``make crossed`` runs each
short bench once at each crossing without mismatch. It is not part of CI.

The crossings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 16 48

   * - Crossing
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - X1
     - ss
     - 1.62 V
     - -40 C
     - high, equal to the slow corner
   * - X2
     - ff
     - 1.62 V
     - 85 C
     - low
   * - X3
     - ss
     - 1.62 V
     - -40 C
     - low
   * - X4
     - ff
     - 1.98 V
     - 85 C
     - high

A row with ``corners = ["fast"]`` and ``at = {vdd = 1.62}`` runs at X2. No row
of ``signoff/thule_null.toml`` can reach X3 or X4, so a miss there is kept in
section 3 of this document only.

2. Results
==========

Every figure in the table below was printed by run C4, ``make crossed`` of
2026-12-20, which took 174 s on one core. The core (tia_core) was the layout
extracted for capacitance, with the input pair at 168/0.7 um, and the DAC,
comparator and bias tree were schematic. The headroom bench places the
schematic OTA and CMFB so that their devices can be probed. A figure whose row
is "none" feeds no row and is printed for design. The comparator offset
without mismatch is not the figure of ``comparator_offset``, which is a spread
over 20 samples at typical.

.. list-table::
   :header-rows: 1
   :widths: 24 10 30 9 9 9 9

   * - Figure
     - Bench
     - Row and limit
     - X1
     - X2
     - X3
     - X4
   * - ``dac_lsb_na``
     - dac
     - none
     - 249.6
     - 250.3
     - 249.5
     - 250.6
   * - ``dac_bit0_na``
     - dac
     - none
     - 249.6
     - 250.3
     - 249.5
     - 250.6
   * - ``dac_bit1_na``
     - dac
     - none
     - 499.3
     - 500.6
     - 499.0
     - 501.2
   * - ``dac_bit2_na``
     - dac
     - none
     - 998.6
     - 1001.1
     - 998.1
     - 1002.4
   * - ``dac_bit3_na``
     - dac
     - none
     - 1997.2
     - 2002.2
     - 1996.2
     - 2004.7
   * - ``dac_bit4_na``
     - dac
     - none
     - 3994.3
     - 4004.2
     - 3992.5
     - 4009.2
   * - ``dac_bit5_na``
     - dac
     - none
     - 7988.7
     - 8008.6
     - 7985.1
     - 8018.8
   * - ``dac_zero_na``
     - dac
     - none
     - 0.0053
     - 0.023
     - 0.0053
     - 0.023
   * - ``dac_fs_inp_ua``
     - dac
     - none
     - 15.73
     - 15.77
     - 15.72
     - 15.78
   * - ``dac_fs_inm_ua``
     - dac
     - none
     - 15.73
     - 15.77
     - 15.72
     - 15.79
   * - ``dac_dnl_lsb``
     - dac
     - none
     - 0.00034
     - 0.00089
     - 0.00059
     - 0.001
   * - ``dac_total_change_na``
     - dac
     - none
     - 1.000
     - 6.190
     - 1.240
     - 11.86
   * - ``dac_sink_headroom_mv``
     - dac
     - ``dr4_dac_sink_headroom``, at least 50 mV
     - 101.6
     - 74.01
     - 74.14
     - 105.4
   * - ``dac_switch_vds_mv``
     - dac
     - ``dr10_dac_switch_vds``, at most 50 mV
     - 36.19
     - 2.672
     - 36.18
     - 0.595
   * - ``dac_settle_error_na``
     - dac
     - ``dac_settling``, at most 25 nA
     - 0.052
     - 0.422
     - 0.053
     - 0.929
   * - ``dac_ib_pin_mv``
     - dac
     - none
     - 1086.9
     - 1025.2
     - 1055.3
     - 1061.5
   * - ``dac_off_na``
     - dac
     - none
     - 0.08
     - 56.05
     - 0.08
     - 59.96
   * - ``bias_off_na``
     - bias
     - none
     - 0.0076
     - 9.164
     - 0.0076
     - 9.211
   * - ``bias_supply_ua``
     - bias
     - none
     - 39.98
     - 40.10
     - 39.98
     - 40.11
   * - ``bias_startup_us``
     - bias
     - none
     - 0.246
     - 0.268
     - 0.243
     - 0.271
   * - ``bias_headroom_mv``
     - bias
     - ``dr5_bias_headroom``, at least 50 mV
     - 126.0
     - 68.45
     - 84.98
     - 70.43
   * - ``bias_ota_0v4_ua``
     - bias
     - none
     - 10.00
     - 10.04
     - 10.01
     - 10.04
   * - ``bias_ota_0v7_ua``
     - bias
     - none
     - 9.998
     - 10.03
     - 9.999
     - 10.03
   * - ``bias_ota_1v0_ua``
     - bias
     - none
     - 9.990
     - 10.01
     - 9.985
     - 10.03
   * - ``bias_cmfb_0v4_ua``
     - bias
     - none
     - 10.00
     - 10.04
     - 10.01
     - 10.04
   * - ``bias_cmfb_0v7_ua``
     - bias
     - none
     - 9.998
     - 10.03
     - 9.999
     - 10.03
   * - ``bias_cmfb_1v0_ua``
     - bias
     - none
     - 9.990
     - 10.01
     - 9.985
     - 10.03
   * - ``bias_dac_0v4_ua``
     - bias
     - none
     - 10.00
     - 10.04
     - 10.01
     - 10.04
   * - ``bias_dac_0v7_ua``
     - bias
     - none
     - 9.998
     - 10.03
     - 9.999
     - 10.03
   * - ``bias_dac_1v0_ua``
     - bias
     - none
     - 9.990
     - 10.01
     - 9.985
     - 10.03
   * - ``bias_dac_1v1_ua``
     - bias
     - none
     - 9.986
     - 9.999
     - 9.979
     - 10.02
   * - ``cmp_offset_mv``
     - cmp
     - none
     - -0.0039
     - 0.0039
     - -0.0039
     - -0.0039
   * - ``cmp_delay_ns``
     - cmp
     - none
     - 3.385
     - 2.892
     - 3.385
     - 2.188
   * - ``cmp_kickback_mv``
     - cmp
     - none
     - 3.170
     - 4.132
     - 3.170
     - 5.415
   * - ``cmp_kickback_residual_mv``
     - cmp
     - none
     - 0.0021
     - 0.0021
     - 0.0021
     - 0.0021
   * - ``cmp_supply_ua``
     - cmp
     - none
     - 1.232
     - 2.164
     - 1.232
     - 2.606
   * - ``cmp_idle_ua``
     - cmp
     - none
     - 0.0077
     - 0.031
     - 0.0077
     - 0.034
   * - ``ota_headroom_mv``
     - headroom
     - ``dr8_ota_headroom``, at least 50 mV
     - 171.9
     - 129.1
     - 171.8
     - 113.5
   * - ``cmfb_headroom_mv``
     - headroom
     - ``dr5_cmfb_headroom``, at least 50 mV
     - 99.12
     - 129.9
     - 99.91
     - 132.4
   * - ``zt_min_dbohm``
     - ac
     - ``transimpedance_min``, at least 84 dBOhm
     - 86.48
     - 84.77
     - 84.20
     - 86.99
   * - ``zt_max_dbohm``
     - ac
     - ``transimpedance_max``, at most 88 dBOhm
     - 86.80
     - 84.90
     - 84.31
     - 87.38
   * - ``cm_mirror_pole_mhz``
     - stab
     - none
     - 168.5
     - 106.2
     - 169.5
     - 105.2
   * - ``pm_deg``
     - stab
     - ``phase_margin``, at least 50 deg
     - 76.73
     - 66.18
     - 69.68
     - 73.67
   * - ``pm_dm_deg``
     - stab
     - none
     - 81.19
     - 66.18
     - 69.68
     - 76.50
   * - ``pm_cm_deg``
     - stab
     - ``dr2_cm_phase_margin``, at least 50 deg
     - 76.73
     - 66.30
     - 69.79
     - 73.67
   * - ``fc_dm_mhz``
     - stab
     - none
     - 43.02
     - 32.50
     - 44.29
     - 30.88
   * - ``fc_cm_mhz``
     - stab
     - none
     - 12.48
     - 13.48
     - 17.95
     - 9.445
   * - ``gm_dm_db``
     - stab
     - none
     - 31.22
     - 23.02
     - 33.02
     - 32.10
   * - ``gm_cm_db``
     - stab
     - none
     - 24.62
     - 17.66
     - 19.95
     - 23.43
   * - ``lg_dm_1mhz_db``
     - stab
     - none
     - 27.99
     - 28.32
     - 31.57
     - 24.86
   * - ``lg_cm_1mhz_db``
     - stab
     - none
     - 23.73
     - 24.68
     - 27.49
     - 21.09
   * - ``in_pa_rthz``
     - noise
     - ``noise``, at most 3 pA/rtHz
     - 1.615
     - 2.287
     - 1.783
     - 2.077
   * - ``supply_gain_db``
     - psrr
     - ``supply_gain``, at most -30 dB (stretch -40 dB)
     - -76.30
     - -77.87
     - -78.61
     - -75.62
   * - ``supply_cm_gain_db``
     - psrr
     - none
     - -22.43
     - -23.82
     - -25.79
     - -20.46

The thinnest margin of any row is ``transimpedance_min`` at X3 (84.20 dBOhm
against 84). Rf is smallest there, with low resistors at -40 C, and the
drawn Rf can only add series resistance.

3. Misses and fixes
===================

One row was missed at a crossing. Run C1, ``make crossed`` of 2026-12-20 on
the first-cut bias tree, gave ``bias_headroom_mv`` of 41.0 mV at X4 against
at least 50 mV in ``dr5_bias_headroom``. The device was M4, the cascode of
the PMOS diode branch of tia_bias. Its Vsd is its own Vsg less the drop of
10 uA in R2. At X4 the fast process gives the smallest Vsg while high
resistors give the largest drop, and the fast corner with low resistors had
left 97 mV on that device, so the locked corners could not show the case.

R2 was shortened from 22 to 19 um, about 23 to 20 kOhm. The drop now
splits the margin at ff between M3, which needs a large drop with low
resistors, and M4, which needs a small drop with high resistors. The
smallest margin of the tree before and after the change is given below. The
crossings before the change are from run C1 and the locked corners from run
S1, the first sign-off run. After the change the crossings are from run C4
and the locked corners from ``signoff sim signoff/thule_null.toml bias`` at
each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Before (mV)
     - After (mV)
     - Limiting device after
   * - tt
     - 118
     - 102.8
     - M3
   * - slow, X1
     - 126
     - 126.0
     - M11
   * - fast
     - 85
     - 68.5
     - M3
   * - X2
     - 84.8
     - 68.4
     - M3
   * - X3
     - 92.6
     - 85.0
     - M11
   * - X4
     - 41.0
     - 70.4
     - M4

X4 cannot be reached by a row, so the case has no row of its own. The same
crossings gave no other miss, and the figures of section 2 are those after
the change.

4. Start-up of the common-mode loop
===================================

The cm_startup bench holds both outputs at vss (rail 0) or at vdd (rail 1)
through kit switches and releases them as en rises. The figure
``cm_settle_us`` is the time from the en edge until the output common mode
stays within 10 mV of vcm, and row ``cm_startup`` bounds it at 4 us, where
the state machine takes the sign. A run whose common mode ends outside the
band is failed. The figures below are from run U2, ``signoff sim
signoff/thule_null.toml cm_startup`` at the locked corners (51 to 85 s a
run), and run U3, ``signoff sim corners/crossed.toml cm_startup`` at the
crossings (42 to 54 s a run), both of 2026-12-20 on the netlists of run C4.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - Corner
     - Rail 0 (us)
     - Rail 1 (us)
     - Common-mode error at 10 us (mV)
   * - tt
     - 0.425
     - 0.443
     - 1.2
   * - slow
     - 0.416
     - 0.432
     - 4.5
   * - fast
     - 0.363
     - 0.387
     - 9.8
   * - X1
     - 0.416
     - 0.432
     - 4.5
   * - X2
     - 0.364
     - 0.383
     - 9.4
   * - X3
     - 0.406
     - 0.421
     - 3.8
   * - X4
     - run failed
     - run failed
     - 11.4

The loop leaves either rail at every corner and crossing, and wherever it
comes to rest inside the band it enters the band within 0.45 us. The final
level is the weak point. At X4 the output common mode rests 11.4 mV from vcm,
outside the band, so both runs there fail, and at fast it rests 9.8 mV away. The CM loads of the
OTA work at a lower Vsd than the CMFB diode that they mirror, so at ff they
carry less than twice the diode current, and the DDA makes up the difference
with that error. X4 cannot be reached by a row, so this miss is kept here.
