Corners and crossings
=====================

The five locked corners are tt (3.3 V, 1.8 V, 27 C), ss_hot and ss_cold (3.0 V, 1.62 V, 85 and -20 C, passives
high), and ff_cold and ff_hot (3.6 V, 1.98 V, -20 and 85 C, passives low). We add two sign-off corners from the
crossings. ss_cold_plow is ss_cold with the passives low, which detunes the output network at the supply where
the swing is shortest, and gave the least P1dB of the first crossings. sf_hot_high (sf, 3.6 V, 1.98 V, 85 C,
passives typical) gives the least drain efficiency of the crossings. Both are listed in ``signoff/pa.toml``, so
every row holds there in CI.

Crossings
---------

Each bench of ``signoff/pa.toml`` was run once at the crossings of the specification's ranges that the corners
leave out, with ``make crossings`` on 2026-12-22 on the design of the README (``signoff sim
studies/crossings.toml`` with every bench, ``--samples 0``). The drawn core is extracted, as in the sign-off
runs. The supplies are VDDPA / VDDD. In that run fs_hot_high was still a sign-off corner and sf_hot_high a
crossing; they have since changed places, and fs_hot_high's figures are those of the full run of the same day.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supplies, temperature, passives
   * - ss_hot_plow
     - ss, 3.0 / 1.62 V, 85 C, low
   * - ff_hot_low
     - ff, 3.0 / 1.62 V, 85 C, low
   * - ff_hot_low_phigh
     - ff, 3.0 / 1.62 V, 85 C, high
   * - sf_cold, sf_hot, fs_cold, fs_hot
     - sf or fs, 3.3 / 1.8 V, -20 and 85 C, typical
   * - tt_phigh, tt_plow
     - tt, 3.3 / 1.8 V, 27 C, high and low
   * - sf_cold_low, sf_cold_high, sf_hot_low, sf_hot_high
     - sf, 3.0 / 1.62 V and 3.6 / 1.98 V, -20 and 85 C, typical
   * - fs_cold_low, fs_cold_high, fs_hot_low, fs_hot_high
     - fs, 3.0 / 1.62 V and 3.6 / 1.98 V, -20 and 85 C, typical

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_hot_plow
     - ff_hot_low
     - ff_hot_low_phigh
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - tt_phigh
   * - Output at 0 dBm drive, dBm (at least 8)
     - 12.05
     - 12.55
     - 12.77
     - 14.14
     - 13.78
     - 13.82
     - 13.36
     - 13.91
   * - P1dB, dBm (at least 8)
     - 9.04
     - 10.05
     - 10.11
     - 11.52
     - 11.36
     - 11.15
     - 10.75
     - 11.23
   * - Drain efficiency at 8 dBm, % (at least 20)
     - 27.93
     - 27.92
     - 27.78
     - 25.65
     - 25.22
     - 26.02
     - 25.24
     - 25.76
   * - Transducer gain, dB (at least 10)
     - 21.82
     - 22.48
     - 24.95
     - 27.07
     - 25.00
     - 26.74
     - 24.37
     - 27.16
   * - Least K (above 1)
     - 2.73
     - 5.17
     - 3.52
     - 2.63
     - 2.29
     - 3.36
     - 3.13
     - 2.31
   * - Odd-mode loop gain (at most 0.5)
     - 0.426
     - 0.425
     - 0.457
     - 0.380
     - 0.383
     - 0.390
     - 0.412
     - 0.443
   * - Odd-mode margin, degrees (goal at least 45)
     - 63.6
     - 63.6
     - 51.4
     - 59.9
     - 57.8
     - 58.2
     - 56.1
     - 52.5
   * - Driver loop phase margin, degrees (at least 45)
     - 82.6
     - 93.9
     - 93.8
     - 89.6
     - 88.7
     - 91.7
     - 91.2
     - 90.2
   * - Start-up, ns (at most 1000)
     - 603
     - 558
     - 495
     - 441
     - 491
     - 500
     - 565
     - 473
   * - Iq error after trim, % (at most 6)
     - 1.50
     - 0.53
     - 1.54
     - 0.55
     - 0.55
     - 1.66
     - 1.66
     - 1.41
   * - Trim law departure, % (goal at most 1.0)
     - 0.47
     - 0.74
     - 0.74
     - 0.72
     - 0.62
     - 0.84
     - 0.53
     - 0.37
   * - Supply power at 8 dBm, mW (at most 60 at tt)
     - 27.5
     - 31.5
     - 31.7
     - 32.3
     - 34.5
     - 34.5
     - 36.5
     - 34.3
   * - Least K, stated package (goal above 1)
     - 1.74
     - 2.21
     - 2.18
     - 1.49
     - 1.72
     - 1.48
     - 1.80
     - 1.60
   * - Least K, 0.2 nH grounds (goal above 1)
     - 1.44
     - 1.76
     - 1.61
     - 1.24
     - 1.36
     - 1.24
     - 1.42
     - 1.27
   * - Least K, 0.3 nH grounds (goal above 1)
     - 1.17
     - 1.38
     - 1.30
     - 1.03
     - 1.13
     - 1.02
     - 1.16
     - 1.06
   * - Gain peak over the carrier, dB (goal at most 1)
     - 0.13
     - 0.03
     - 0.06
     - 0.26
     - 0.23
     - 0.03
     - 0.01
     - 0.12

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt_plow
     - sf_cold_low
     - sf_cold_high
     - sf_hot_low
     - sf_hot_high
     - fs_cold_low
     - fs_cold_high
     - fs_hot_low
   * - Output at 0 dBm drive, dBm (at least 8)
     - 13.73
     - 13.12
     - 15.02
     - 12.75
     - 14.66
     - 12.57
     - 14.79
     - 12.09
   * - P1dB, dBm (at least 8)
     - 11.25
     - 10.59
     - 12.10
     - 10.43
     - 12.06
     - 9.82
     - 11.82
     - 9.22
   * - Drain efficiency at 8 dBm, % (at least 20)
     - 25.48
     - 28.45
     - 23.34
     - 27.90
     - 22.96
     - 28.42
     - 23.70
     - 27.58
   * - Transducer gain, dB (at least 10)
     - 24.64
     - 25.54
     - 27.92
     - 23.99
     - 25.62
     - 25.64
     - 27.48
     - 23.52
   * - Least K (above 1)
     - 3.51
     - 2.79
     - 2.51
     - 2.42
     - 2.19
     - 3.64
     - 3.17
     - 3.39
   * - Odd-mode loop gain (at most 0.5)
     - 0.432
     - 0.381
     - 0.380
     - 0.385
     - 0.381
     - 0.392
     - 0.387
     - 0.414
   * - Odd-mode margin, degrees (goal at least 45)
     - 64.8
     - 59.8
     - 59.9
     - 57.7
     - 57.8
     - 58.1
     - 58.4
     - 56.0
   * - Driver loop phase margin, degrees (at least 45)
     - 90.3
     - 85.6
     - 92.2
     - 86.0
     - 90.7
     - 88.7
     - 94.0
     - 89.2
   * - Start-up, ns (at most 1000)
     - 527
     - 459
     - 426
     - 508
     - 474
     - 517
     - 483
     - 586
   * - Iq error after trim, % (at most 6)
     - 1.00
     - 0.98
     - 1.35
     - 0.98
     - 1.35
     - 1.58
     - 0.90
     - 1.58
   * - Trim law departure, % (goal at most 1.0)
     - 0.36
     - 0.77
     - 0.69
     - 0.66
     - 0.60
     - 0.76
     - 0.90
     - 0.48
   * - Supply power at 8 dBm, mW (at most 60 at tt)
     - 34.6
     - 26.3
     - 39.8
     - 28.5
     - 41.7
     - 28.3
     - 42.6
     - 30.3
   * - Least K, stated package (goal above 1)
     - 1.58
     - 1.69
     - 1.38
     - 1.86
     - 1.63
     - 1.63
     - 1.39
     - 1.94
   * - Least K, 0.2 nH grounds (goal above 1)
     - 1.34
     - 1.38
     - 1.17
     - 1.46
     - 1.31
     - 1.35
     - 1.18
     - 1.52
   * - Least K, 0.3 nH grounds (goal above 1)
     - 1.09
     - 1.13
     - 0.97
     - 1.19
     - 1.09
     - 1.10
     - 0.97
     - 1.23
   * - Gain peak over the carrier, dB (goal at most 1)
     - 0.07
     - 0.35
     - 0.22
     - 0.27
     - 0.21
     - 0.04
     - 0.02
     - 0.01

Every row of the specification holds at every crossing, and so does every project goal but one:

- K with both grounds at 0.3 nH, the design goal of the window, reads 0.973 at sf_cold_high and 0.975 at
  fs_cold_high, the two crossings of highest gain (27.9 and 27.5 dB). This is listed here as a miss. The
  datasheet states the window as 0.2 nH, which holds at every crossing (1.17 at worst), and 0.3 nH only at
  the sign-off corners.
- The least drain efficiency is 22.96 % at sf_hot_high, against 23.02 % at fs_hot_high in the full run, so
  sf_hot_high is now the sign-off corner. P1dB is at least 9.04 dBm (ss_hot_plow), so the design targets of
  22 % and 9 dBm hold at every crossing too.
- The trim law departs by at most 0.90 % (fs_cold_high), within the goal of 1.0 %. Before the merge kept each
  finger's body network, fs at 3.0 V and -20 C read 1.005 %.
- The third harmonic at 8 dBm is at most -45.8 dBc and the peak cascode drain-source voltage at most 6.37 V.

Merged against unmerged extraction
----------------------------------

Every row simulates the drawn core from its Magic extraction with each finger array merged into one device,
which keeps the transients some 50 times faster. The kit's nfet cards set rbodymod = 1 with 50 ohm body
resistors per instance, and the kit's wrapper passes no body resistor through, so a merge must keep one
instance's body network for each finger. ``layout/merge_fingers.py`` writes each array as one finger repeated
by m, with mult = m for the mismatch of the whole area.

``make merge-check`` (``python3 studies/merge_check.py``) runs sparam, sparam_package and odd_loop on the
merged and on the unmerged extraction at the seven corners of ``signoff/pa.toml``. On 2026-12-22, on the
design of the README, every figure agreed to within 1e-4: gain, die-level K, K with the stated and the
chip-scale package and at the window's edges, the odd-mode loop gain and its margin. The merge stays.

The first form of the merge wrote one device of nf = 64, and carried 64 times the array's body resistance.
On the previous design it read die-level K high by up to 0.37 (2.53 against 2.19 at ss_hot, 4.19 against
3.82 at ss_cold_plow) and the gain within 0.28 dB, while the odd-mode figures agreed within 0.001
(``python3 studies/merge_check.py`` of the same day, before the merge was changed).

Coil self-resonance
-------------------

The specification's coil is an inductor with a series resistor for Q of 15, and every row uses it. A real coil
also has capacitance across its winding. ``make coil-study`` (``studies/coil_capacitance.py``) gives every coil
of the splitter, combiner and match the capacitance that resonates it at m times the carrier, across the coil
and its loss resistor, and runs every bench at tt, ss_cold_plow and ff_hot on a copy of the project. The worst
of the three corners is shown for the rows that move (``make coil-study`` of 2026-12-22 on the design of the
README; the full table is in ``build/coil_study/table.rst``).

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - m = 1.5
     - m = 2
     - m = 2.5
     - m = 3
     - m = 4
   * - Output at 0 dBm drive, dBm (at least 8)
     - 8.58
     - 10.85
     - 11.56
     - 11.89
     - 12.19
   * - P1dB, dBm (at least 8)
     - no value
     - **7.92, missed**
     - 8.73
     - 8.99
     - 9.12
   * - Drain efficiency at 8 dBm, % (at least 20)
     - no value
     - 23.59
     - 23.79
     - 23.71
     - 23.56
   * - Model against transistors, dB (at most 0.5 at tt)
     - no value
     - **0.52, missed**
     - 0.42
     - 0.36
     - 0.33
   * - Least K, die level (above 1)
     - **-158.9, missed**
     - **-106.2, missed**
     - 4.46
     - 3.95
     - 3.44
   * - Least K, 0.2 nH grounds (goal above 1)
     - **0.80, missed**
     - 1.06
     - 1.64
     - 1.54
     - 1.42
   * - Gain peak over the carrier, dB (goal at most 1)
     - **4.89, missed**
     - 0.86
     - 0.22
     - 0.07
     - 0.07

Every row holds at the three corners from m = 2.5 up, so each coil must resonate at 6.1 GHz or above: at most
60 fF across each splitter arm (11.3 nH), 61 fF across each combiner arm (11.0 nH) and 82 fF across the feed
coil (8.28 nH). At m = 1.5 the output saturates near 8.6 dBm and large_signal cannot place its 8 dBm drive.
Below m = 2.5 the die-level K fails near the coils' resonance. The mismatch rows were not run in this study.
The datasheet states the requirement (Coils). The earlier study with the kit's largest spiral on every coil
(205 fF, resonance near 1.4 times the carrier) lies below this range.
