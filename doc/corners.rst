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
The whole-circuit transients with the state machine (the cal, standby and
track benches) and the model bench are not run at the crossings.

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

Every figure in the table below was printed by run C5, ``make crossed`` of
2026-12-20, whose 36 bench runs took 334 s on one core. The core (tia_core)
was the layout extracted for capacitance, with the input pair at 168/0.7 um
and the second stage at 105/0.7 um, and the DAC, comparator and bias tree
were schematic. The headroom bench places the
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
     - 249.7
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
     - 499
     - 501.2
   * - ``dac_bit2_na``
     - dac
     - none
     - 998.6
     - 1001
     - 998.1
     - 1002
   * - ``dac_bit3_na``
     - dac
     - none
     - 1997
     - 2002
     - 1996
     - 2005
   * - ``dac_bit4_na``
     - dac
     - none
     - 3994
     - 4004
     - 3992
     - 4009
   * - ``dac_bit5_na``
     - dac
     - none
     - 7989
     - 8009
     - 7985
     - 8019
   * - ``dac_zero_na``
     - dac
     - none
     - 0.00528
     - 0.02299
     - 0.00528
     - 0.02299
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
     - 0.0003432
     - 0.0008923
     - 0.0005882
     - 0.00101
   * - ``dac_total_change_na``
     - dac
     - none
     - 1
     - 6.19
     - 1.24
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
     - 0.007638
     - 9.164
     - 0.007638
     - 9.211
   * - ``bias_supply_ua``
     - bias
     - none
     - 39.98
     - 40.1
     - 39.98
     - 40.11
   * - ``bias_startup_us``
     - bias
     - none
     - 0.2461
     - 0.2681
     - 0.2428
     - 0.2707
   * - ``bias_headroom_mv``
     - bias
     - ``dr5_bias_headroom``, at least 50 mV
     - 126
     - 68.44
     - 84.98
     - 70.43
   * - ``bias_ota_0v4_ua``
     - bias
     - none
     - 10.01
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
     - 9.99
     - 10.01
     - 9.985
     - 10.03
   * - ``bias_cmfb_0v4_ua``
     - bias
     - none
     - 10.01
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
     - 9.99
     - 10.01
     - 9.985
     - 10.03
   * - ``bias_dac_0v4_ua``
     - bias
     - none
     - 10.01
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
     - 9.99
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
     - -0.003906
     - 0.003906
     - -0.003906
     - -0.003906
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
     - 3.17
     - 4.131
     - 3.17
     - 5.415
   * - ``cmp_kickback_residual_mv``
     - cmp
     - none
     - 0.002136
     - 0.002119
     - 0.002136
     - 0.002132
   * - ``cmp_supply_ua``
     - cmp
     - none
     - 1.232
     - 2.163
     - 1.232
     - 2.606
   * - ``cmp_idle_ua``
     - cmp
     - none
     - 0.007744
     - 0.03119
     - 0.007744
     - 0.03397
   * - ``ota_headroom_mv``
     - headroom
     - ``dr8_ota_headroom``, at least 50 mV
     - 171.8
     - 230.2
     - 171.7
     - 218.7
   * - ``cmfb_headroom_mv``
     - headroom
     - ``dr5_cmfb_headroom``, at least 50 mV
     - 101.9
     - 128.9
     - 102.2
     - 130.9
   * - ``zt_min_dbohm``
     - ac
     - ``transimpedance_min``, at least 84 dBOhm
     - 86.49
     - 84.81
     - 84.21
     - 87.04
   * - ``zt_max_dbohm``
     - ac
     - ``transimpedance_max``, at most 88 dBOhm
     - 86.81
     - 84.94
     - 84.32
     - 87.44
   * - ``cm_mirror_pole_mhz``
     - stab
     - none
     - 163.9
     - 104
     - 165.9
     - 102.7
   * - ``pm_deg``
     - stab
     - ``phase_margin``, at least 50 deg
     - 79.99
     - 65.13
     - 71.26
     - 74.32
   * - ``pm_dm_deg``
     - stab
     - none
     - 88.48
     - 67.86
     - 73.74
     - 81.81
   * - ``pm_cm_deg``
     - stab
     - ``dr2_cm_phase_margin``, at least 50 deg
     - 79.99
     - 65.13
     - 71.26
     - 74.32
   * - ``fc_dm_mhz``
     - stab
     - none
     - 48.25
     - 32.45
     - 44.65
     - 32.6
   * - ``fc_cm_mhz``
     - stab
     - none
     - 12.84
     - 14.27
     - 18.25
     - 10.21
   * - ``gm_dm_db``
     - stab
     - none
     - 24.98
     - 27.74
     - 28.09
     - 26.59
   * - ``gm_cm_db``
     - stab
     - none
     - 21.11
     - 18.61
     - 20.48
     - 22.68
   * - ``lg_dm_1mhz_db``
     - stab
     - none
     - 28.08
     - 28.84
     - 31.67
     - 25.29
   * - ``lg_cm_1mhz_db``
     - stab
     - none
     - 24
     - 25.77
     - 27.8
     - 22.12
   * - ``in_pa_rthz``
     - noise
     - ``noise``, at most 3 pA/rtHz
     - 1.616
     - 2.293
     - 1.784
     - 2.084
   * - ``supply_gain_db``
     - psrr
     - ``supply_gain``, at most -30 dB (stretch -40 dB)
     - -76.27
     - -77.78
     - -78.58
     - -75.51
   * - ``supply_cm_gain_db``
     - psrr
     - none
     - -22.6
     - -24.33
     - -25.95
     - -21.03

The thinnest margin of any row is ``transimpedance_min`` at X3 (84.21 dBOhm
against 84). Rf is smallest there, with low resistors at -40 C, and the
drawn Rf can only add series resistance.

3. Misses and fixes
===================

Two figures were missed at a crossing. The first was the bias headroom. Run C1, ``make crossed`` of 2026-12-20 on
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
S1, the first sign-off run. After the change the crossings are from run C5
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

X4 cannot be reached by a row, so the case has no row of its own. The
second miss was the resting level of the output common mode at X4, which is
given in section 4. The figures of section 2 are those after both changes.

4. Start-up of the common-mode loop
===================================

The cm_startup bench holds both outputs at vss (rail 0) or at vdd (rail 1)
through kit switches and releases them as en rises. The figure
``cm_settle_us`` is the time from the en edge until the output common mode
stays within 10 mV of vcm, and row ``cm_startup`` bounds it at 4 us, where
the state machine takes the sign. A run whose common mode ends outside the
band is failed.

On the first drawn core the loop left either rail within 0.45 us everywhere,
but its resting level was the weak point. Run U2 (``signoff sim
signoff/thule_null.toml cm_startup`` at the locked corners) left it 9.8 mV
from vcm at fast, and run U3 (the same bench at the crossings) 11.4 mV at X4,
so both runs at X4 failed. The stage-1 loads of the OTA sat at the Vsg of the
120/0.5 um second stage while the diodes that they mirror sat at their own
Vsg, and channel-length modulation moved the mirror ratio with the corner.
The DDA makes up a ratio error only at about 8 mV for each uA of CMFB diode
current. The second stage is now at the loads' current density and L
(105/0.7 um), the fixed loads were trimmed to 24.2 um to center the level,
and the nulling resistors were lengthened to keep the phase margin. The
attempts are kept in the design failures note.

The figures after the change are given in the table below. The locked
corners are from run U4, ``signoff sim signoff/thule_null.toml cm_startup``
at each corner, and the crossings from run C5, both of 2026-12-20 on the
same netlists.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - Corner
     - Rail 0 (us)
     - Rail 1 (us)
     - Common-mode error at 10 us (mV)
   * - tt
     - 0.417
     - 0.436
     - 0.83
   * - slow
     - 0.398
     - 0.416
     - 0.47
   * - fast
     - 0.380
     - 0.403
     - 2.68
   * - X1
     - 0.398
     - 0.416
     - 0.47
   * - X2
     - 0.375
     - 0.395
     - 4.33
   * - X3
     - 0.391
     - 0.406
     - 0.38
   * - X4
     - 0.391
     - 0.416
     - 3.05

The figures hold without mismatch. Under mismatch at typical the resting
level spreads much wider, with a sigma of 11.8 mV over the 20 samples of the
ota_mm bench (run M1, ``signoff sim signoff/thule_null.toml ota_mm --corner
tt``), because the mismatch of the CM mirror reaches the output through the
same 8 mV per uA. The comparator reads only the difference of the outputs,
and the OTA headroom rows keep over 170 mV at every corner, so that spread
is carried as a design figure and not as a row.

5. After the power-down and the drawn leaves
============================================

The tables above are from run C5, before the enable was made to power every
block down, the CMFB sinks were widened to 18/1 um with the diode trimmed to
11.3/1 um, and the comparator and the bias tree were drawn. Run C6, ``make
crossed`` of 2026-12-21 on commit e63fb4f, ran the same 36 benches with the
core, the comparator, the bias tree and the buffers extracted. It took 1079 s
on this host beside other runs, and every row was met at every crossing. The
figures that the change moved are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (run C6)
     - X1
     - X2
     - X3
     - X4
   * - CMFB vds - vdsat after enable (mV)
     - 181.7
     - 237.6
     - 181.7
     - 238.6
   * - CMFB vds - vdsat, +/-25 uA in (mV)
     - 25.1
     - 111.2
     - 64.8
     - 65.6
   * - OTA vds - vdsat, +/-25 uA in (mV)
     - 172.0
     - 211.3
     - 171.9
     - 197.7
   * - Bias tree vds - vdsat after enable (mV)
     - 126.0
     - 68.4
     - 83.9
     - 70.4
   * - cm_settle_us, rail 0 and rail 1
     - 0.446, 0.464
     - 0.463, 0.480
     - 0.438, 0.454
     - 0.488, 0.510
   * - Common-mode error at 10 us (mV)
     - 3.50
     - 2.39
     - 2.95
     - 4.70
   * - Phase margin, worse loop (deg)
     - 80.2
     - 65.3
     - 71.5
     - 74.6
   * - Supply gain at 1 MHz (dB)
     - -75.8
     - -77.3
     - -78.1
     - -75.0
   * - Lowest transimpedance (dBOhm)
     - 86.49
     - 84.81
     - 84.21
     - 87.04
   * - Noise at 500 kHz (pA/rtHz)
     - 1.62
     - 2.29
     - 1.78
     - 2.08

The settled common-mode error is now at most 4.7 mV at any crossing, against
4.33 mV in run C5, and the extracted comparator's offset without mismatch is
-0.11 to -0.15 mV at the crossings.

6. After the DAC's gate-line filter and driver rail
===================================================

Run C7, ``make crossed`` of 2026-12-21 on commit 93662b4, ran the 36 benches
above and the two benches at the nulling code (noise_code, psrr_code), 44
runs that took 1569 s in all on this host beside other runs. Every row was met
at every crossing, and every figure of the table in section 5 is within 0.1
of its value in run C6 (the bias tree's headroom at X3 reads 84.0 mV).
The figures of the DAC at the nulling code are given in the table below, the
noise as the worse sign and the supply gain as the worse sign at each
magnitude.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (run C7)
     - X1
     - X2
     - X3
     - X4
   * - Noise at 500 kHz, magnitude 40 (pA/rtHz)
     - 1.82
     - 2.48
     - 1.97
     - 2.29
   * - Supply gain at 1 MHz, magnitude 40 (dB)
     - -62.5
     - -65.2
     - -62.7
     - -62.9
   * - Supply gain at 1 MHz, magnitude 63 (dB)
     - -60.9
     - -61.9
     - -61.3
     - -59.3
   * - DAC switch drop (mV)
     - 47.5
     - 3.3
     - 45.0
     - 0.6
   * - DAC current step when done rises (nA)
     - 2.43
     - 1.13
     - 2.38
     - 3.76
   * - DAC bit-5 error 5 us after enable (nA)
     - 0.19
     - 0.64
     - 0.18
     - 1.11

The switch drop is largest at the slow crossings, where the ON switches sit
in weak inversion and the bench reads the drop 0.9 us after a full-scale code
step, while the driver rail still recovers from charging the switch gates.

7. With the DAC drawn
=====================

Run C8, ``make crossed`` of 2026-12-21 on commit 28907d8, ran the benches of
section 6 with the extracted DAC, the dac bench now reading only the pins and
the new dac_probe bench placing the DAC's schematic copy for the sink headroom
and the switch drop, with the inputs at 0.88 and 0.90 V. Its 48 runs took
1332 s in all on this host beside other runs. The noise and psrr runs at X1
were repeated alone after their first attempt found no GDS, because a layout
rebuild in the same tree had removed it while they ran. Every row was met at
every crossing. The figures of the DAC are given in the table below, the noise
as the worse sign and the supply gain as the worse sign at each magnitude.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (run C8)
     - X1
     - X2
     - X3
     - X4
   * - Noise at 500 kHz, magnitude 40 (pA/rtHz)
     - 1.81
     - 2.48
     - 1.97
     - 2.28
   * - Supply gain at 1 MHz, magnitude 40 (dB)
     - -62.2
     - -63.9
     - -63.0
     - -59.1
   * - Supply gain at 1 MHz, magnitude 63 (dB)
     - -58.4
     - -58.0
     - -60.9
     - -53.9
   * - DAC switch drop, inputs at 0.88 and 0.90 V (mV)
     - 44.4
     - 4.1
     - 41.9
     - 0.7
   * - DAC sink and cascode vds - vdsat (mV)
     - 101.8
     - 74.0
     - 74.3
     - 105.4
   * - DAC current step when done rises (nA)
     - 1.45
     - 1.83
     - 1.42
     - 2.50
   * - DAC bit-5 error 5 us after enable (nA)
     - 0.31
     - 0.87
     - 0.27
     - 1.65

The supply gain at magnitude 63 is worst at X4, 2.8 dB above the -56.8 dB
of the plain fast corner and 13.9 dB inside its row.
