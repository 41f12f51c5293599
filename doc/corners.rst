Corners and crossings
=====================

The five locked corners are tt (3.3 V, 1.8 V, 27 C), ss_hot and ss_cold (3.0 V, 1.62 V, 85 and -20 C, passives
high), and ff_cold and ff_hot (3.6 V, 1.98 V, -20 and 85 C, passives low). We add two sign-off corners from the
crossings. ss_cold_plow is ss_cold with the passives low, which detunes the output network at the supply where
the swing is shortest, and gave the least P1dB of the first crossings. sf_hot_high (sf, 3.6 V, 1.98 V, 85 C,
passives typical) gives the least drain efficiency of the crossings. Both are listed in ``signoff/pa.toml``, so
every row holds there in CI.

Every study below was run before the power-down switches went in, and none was run again with them. With the
switches the full run's small-signal gain is 0.18 to 0.35 dB lower at every corner, P1dB moved by at most
0.07 dB and drain efficiency at 8 dBm by at most 0.29 points. The enable bench alone was run at the sixteen
crossings in the main mode (``signoff sim studies/crossings.toml enable``, 2026-12-22), and every off-mode row
held: at most 0.21 uA with EN low (ff_hot_low), turn-on in 0.55 us (ss_hot_plow), isolation of 58.0 dB
(ff_hot_low), thin-device Vgd of 1.64 V (fs_hot_high) and cascode Vds of 6.89 V (sf_cold_high).

None of the studies was run again when the driver and the bias were drawn, with the 1.5 pF DC block and the
bias's 75 ohm feed, except sparam and sparam_package at the sixteen crossings (``signoff sim
studies/crossings.toml sparam_package sparam --samples 0``, 2026-12-22). There every edge of the 0.3 nH window
held (least K 1.07 at sf_cold_high, and 1.26 at the 0.2 nH edges), as did die-level K (least 2.12, sf_hot),
K through the stated package (1.54, fs_cold_high) and the gain peak (0.41 dB, sf_cold_low). At the sign-off
corners the full run's small-signal gain is 0.8 to 1.3 dB lower than before, P1dB moved by at most 0.11 dB and
drain efficiency at 8 dBm by at most 0.3 points.

None of the studies above was run again when the cascode's metal-1 stripes were cut to half of each finger
(doc/failures.rst), except the 5 dBm mode's crossed supplies at the end of this file. At the sign-off corners
the full run of 2026-12-23 gives small-signal gain 0.46 to 0.64 dB lower than before, P1dB moved by -0.32 to
+0.32 dB, drain efficiency at 8 dBm 0.57 to 0.91 points lower, and least die-level K up from 1.61 to 5.48.

Crossings
---------

Each bench of ``signoff/pa.toml`` was run once at the crossings of the specification's ranges that the corners
leave out, with ``make crossings`` on 2026-12-22 on the network with the former 18 pF DC block (``signoff sim
studies/crossings.toml`` with every bench, ``--samples 0``). It was not repeated with the 7 pF block. The
large-signal figures at every crossing on the present network, at the pads and in the package, are in the
integration table below, and the AC benches do not see the block's change beyond 0.01 in K. The drawn core is extracted, as in the sign-off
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
design of the README (7 pF DC block), every figure agreed to the digits that the study prints (0.01 dB, 0.001 in
K and loop gain, 0.1 degree): gain, die-level K, K with the stated and the
chip-scale package and at the window's edges, the odd-mode loop gain and its margin. The merge stays.

The first form of the merge wrote one device of nf = 64, and carried 64 times the array's body resistance.
On the previous design it read die-level K high by up to 0.37 (2.53 against 2.19 at ss_hot, 4.19 against
3.82 at ss_cold_plow) and the gain within 0.28 dB, while the odd-mode figures agreed within 0.001
(``python3 studies/merge_check.py`` of the same day, before the merge was changed).

Integration environment
-----------------------

The integration environment is the datasheet's stated package on every pin (``spice/pa_package.spice``: 1 nH
and 50 mohm on RFIN, RFOUT, VDDPA, VDDD, IREF and the trim pins, 0.2 nH and 10 mohm on VSS and VSSPA), with the
RF source, the load and the supplies on the board, and every coil resonating at 2.5 times the carrier at its
own L and Q there. large_signal runs a transistor ladder of the whole PA there from the die-level model's
drives. ``make integration`` (``studies/integration.py``) ran it at the seven sign-off corners and the sixteen
crossings on 2026-12-22 on the design of the README. The figures come from transistors, with the drawn core
extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB at the pads (dBm)
     - Drain efficiency at the pads (%)
     - P1dB in the package (dBm)
     - Drain efficiency in the package at 8 dBm (%)
     - Gain in the package (dB)
   * - tt
     - 11.51
     - 24.92
     - 10.28
     - 26.35
     - 27.72
   * - ss_hot
     - 9.34
     - 27.37
     - 8.94
     - 28.97
     - 25.81
   * - ss_cold
     - 9.59
     - 28.06
     - 9.31
     - 29.68
     - 27.12
   * - ff_cold
     - 11.67
     - 23.20
     - 10.52
     - 24.60
     - 28.22
   * - ff_hot
     - 11.88
     - 22.72
     - 10.64
     - 24.14
     - 25.25
   * - ss_cold_plow
     - 8.91
     - 27.95
     - 8.90
     - 29.68
     - 24.79
   * - sf_hot_high
     - 12.42
     - 22.51
     - 10.93
     - 23.81
     - 27.05
   * - ss_hot_plow
     - 8.91
     - 27.24
     - 8.76
     - 28.96
     - 23.54
   * - ff_hot_low
     - 10.26
     - 27.22
     - 9.38
     - 28.91
     - 23.92
   * - ff_hot_low_phigh
     - 10.33
     - 27.26
     - 9.23
     - 28.83
     - 26.30
   * - sf_cold
     - 11.78
     - 25.16
     - 10.48
     - 26.56
     - 28.68
   * - sf_hot
     - 11.67
     - 24.69
     - 10.33
     - 26.15
     - 26.41
   * - fs_cold
     - 11.39
     - 25.47
     - 10.24
     - 26.96
     - 28.43
   * - fs_hot
     - 10.97
     - 24.69
     - 10.00
     - 26.13
     - 25.99
   * - tt_phigh
     - 11.50
     - 25.28
     - 10.17
     - 26.75
     - 28.57
   * - tt_plow
     - 11.54
     - 24.88
     - 10.40
     - 26.35
     - 26.33
   * - sf_cold_low
     - 10.71
     - 27.90
     - 9.79
     - 29.51
     - 27.05
   * - sf_cold_high
     - 12.40
     - 22.91
     - 10.96
     - 24.12
     - 29.58
   * - sf_hot_low
     - 10.63
     - 27.33
     - 9.58
     - 28.98
     - 25.37
   * - fs_cold_low
     - 9.82
     - 27.83
     - 9.31
     - 29.44
     - 27.42
   * - fs_cold_high
     - 12.14
     - 23.22
     - 10.76
     - 24.55
     - 29.19
   * - fs_hot_low
     - 9.21
     - 26.98
     - 8.88
     - 28.54
     - 25.26
   * - fs_hot_high
     - 11.97
     - 22.53
     - 10.69
     - 23.83
     - 26.59

The least P1dB in the package is 8.76 dBm (ss_hot_plow, a crossing) and 8.90 dBm at the sign-off corners
(ss_cold_plow). The least drain efficiency at 8 dBm is 23.81 % (sf_hot_high). The project rows (at least 8 dBm
and 20 %) hold at every corner and crossing. The design target of 9 dBm is missed in the package at ss_hot,
ss_cold_plow, ss_hot_plow and fs_hot_low, and at the pads at ss_cold_plow and ss_hot_plow (8.91 dBm). The
attempts to reach it are in doc/attempts.rst.

Settling of the large-signal transients
---------------------------------------

``make settling`` (``studies/settling.py``) runs each kind of transient that large_signal makes for 400 ns of
settling plus ten periods: the whole PA at the pads and in the package at the model's 8 dBm and P1dB drives,
and the model's front and back blocks at the top of their tables. It takes the figures over ten periods
starting at 10 to 400 ns, and finds the least settling from which each figure stays within its tolerance of
the value at 400 ns, in every window 2 ns apart. The tolerances are 0.03 dB on power, 0.1 points on drain
efficiency, 0.4 % on supply power, 0.5 degree on phase and 0.5 dB on HD3, each a small share of the tightest
margin that the figure feeds. The run of 2026-12-22 at tt and ss_cold (``signoff sim studies/settling.toml
settling --corner tt,ss_cold``) found every run settled from 20 ns (ss_cold, the pads at the P1dB drive) and
every block run from 10 ns, so SETTLE is 20 ns in place of 40 ns. At tighter tolerances (0.01 dB, 0.05 points,
0.2 %) the same run needs 80 ns for the whole PA and 150 ns for the back block, because the bias settles with
a time constant of about 100 ns.

The cut, large_signal before (40 ns, ``build/net7p``) and after (20 ns, ``build/settle20``) on the same design:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold_plow
     - sf_hot_high
   * - P1dB at the pads, dBm
     - 11.52 / 11.51
     - 9.38 / 9.34
     - 8.96 / 8.91
     - 12.43 / 12.42
   * - Drain efficiency at the pads, %
     - 24.90 / 24.92
     - 27.34 / 27.37
     - 27.91 / 27.95
     - 22.49 / 22.51
   * - P1dB in the package, dBm
     - 10.26 / 10.28
     - 8.96 / 8.94
     - 8.95 / 8.90
     - 10.94 / 10.93
   * - Model against transistors, dB
     - 0.293 / 0.294
     - 0.207 / 0.216
     - 0.302 / 0.313
     - 0.349 / 0.350

P1dB moves by up to 0.05 dB, more than the 0.03 dB on output power, because the gain falls slowly with drive
there and a small change of output moves the 1 dB point further. The cut halves large_signal's time (112 s to
56 s at tt for the run's simulations).

Isolation resistor spread
-------------------------

``make riso-spread`` (``studies/riso_spread.py``) runs odd_loop on copies of the project whose Riso is drawn
at 0.71 and 1.69 um in place of 1.2 um, re-extracted, which gives 0.795 to 0.803 and 1.197 to 1.205 times the
drawn resistance over the corners (read from an operating point of each copy). The run of 2026-12-22 on the
design of the README:

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain, 0.8 / 1.0 / 1.2 times Riso
     - Margin (deg), 0.8 / 1.0 / 1.2 times Riso
   * - tt
     - 0.460 / 0.385 / 0.467
     - 68.0 / 58.1 / 50.1
   * - ss_hot
     - 0.409 / 0.457 / 0.531
     - 61.4 / 51.2 / 43.4
   * - ss_cold
     - 0.420 / 0.435 / 0.509
     - 63.3 / 53.3 / 45.6
   * - ff_cold
     - 0.514 / 0.436 / 0.391
     - 74.7 / 65.7 / 57.8
   * - ff_hot
     - 0.505 / 0.424 / 0.413
     - 73.2 / 63.7 / 55.6
   * - ss_cold_plow
     - 0.516 / 0.438 / 0.391
     - 74.7 / 65.6 / 57.6
   * - sf_hot_high
     - 0.454 / 0.381 / 0.465
     - 67.9 / 57.8 / 49.7

At 0.8 times Riso the loop gain reaches 0.516 (ss_cold_plow) and at 1.2 times 0.531 (ss_hot), both over the
specification's 0.5, and the margin falls to 43.4 degrees at 1.2 times (ss_hot). The kit's corners and the
mismatch run stay inside this window (0.457 at worst), so no row fails, but a spread of Riso beyond about
15 % would. The match does not enter the odd mode, so the run on the 18 pF network gave the same table.

Coil self-resonance
-------------------

The specification's coil is an inductor with a series resistor for Q of 15, and every row at the pads uses it.
A real coil also has capacitance across its winding, and it is bought by its inductance and Q at 2.45 GHz with a
least self-resonance. ``make coil-study`` (``studies/coil_capacitance.py``) gives every coil of the splitter,
combiner and match a self-capacitance that resonates it at m times the carrier, and shrinks the inductor and
its loss resistor inside that capacitance so that the coil still reads its own L and Q at 2.45 GHz
(``benches/coils.py``). Every bench then runs at tt, ss_hot, ss_cold_plow, ff_hot and sf_hot_high on a copy
of the project, and the integration rows take the study's coils. The table gives the worst of the five corners
for the rows that move or miss (``make coil-study COIL_MULTIPLES=1.5,2,2.5,3`` of 2026-12-22 on the design of
the README; the full table is in ``build/coil_study/table.rst``).

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - m = 1.5
     - m = 2
     - m = 2.5
     - m = 3
   * - P1dB at the pads, dBm (at least 8)
     - 9.68
     - 9.42
     - 9.25
     - 9.15
   * - P1dB in the package, dBm (goal at least 8)
     - 9.13
     - 9.01
     - 8.90
     - 8.83
   * - Drain efficiency in the package, % (goal at least 20)
     - 24.19
     - 24.18
     - 23.81
     - 23.81
   * - Least K, die level (above 1)
     - **-159, missed**
     - **-284, missed**
     - 1.76
     - 1.74
   * - Odd-mode loop gain (at most 0.5)
     - **0.520, missed**
     - 0.497
     - 0.484
     - 0.477
   * - Least K, 0.2 nH grounds (goal above 1)
     - **0.52, missed**
     - **0.88, missed**
     - 1.35
     - 1.33
   * - Least K, 0.3 nH grounds (goal above 1)
     - **0.84, missed**
     - **0.98, missed**
     - 1.09
     - 1.08

Every row holds at the five corners from m = 2.5 up, so each coil must resonate at 6.12 GHz or above while
it reads its inductance and Q of 15 at 2.45 GHz. Held at its carrier inductance, a coil's self-resonance no
longer detunes the network: P1dB rises slightly as the resonance falls, because the coils' capacitance lowers
the impedance that the drains see at the harmonics. Below 2.5 times the carrier the coils resonate inside the
band of the K rows, and die-level K fails there. The mismatch rows were not run in this study.

.. list-table::
   :header-rows: 1

   * - Coil
     - L at 2.45 GHz
     - Q at 2.45 GHz
     - At m = 2.5: inner L, inner R, self-capacitance
   * - pa_splitter L1, L2
     - 11.30 nH
     - 15.0
     - 9.50 nH, 8.19 ohm, 71.1 fF
   * - pa_combiner L1, L2
     - 11.00 nH
     - 15.0
     - 9.25 nH, 7.97 ohm, 73.0 fF
   * - pa_match L1 (feed)
     - 8.28 nH
     - 15.0
     - 6.96 nH, 6.00 ohm, 97.0 fF

An earlier form of the study put the capacitance across the coil as drawn, which raised its inductance at the
carrier by 1 / (1 - 1 / m^2), 19 % at m = 2.5, and so detuned the network instead of testing the coil.


5 dBm mode sweep
----------------

The 5 dBm mode's operating point comes from ``make mode-sweep`` (``studies/mode_sweep.py``), run on 2026-12-22
before the match was set. Each point is a copy of the corner's netlist with pa_match_5dbm's feed and series
coils set by the hand design for one load line at the pads, with the drain's parallel reactance held at the
8 dBm mode's, and IREF scaled for one quiescent current, trimmed at 27 C. At the pads and in the integration
environment a ladder of transients of the whole PA runs from 3 dB under the small-signal 5 dBm drive to 1 dB
of compression. The grid was 600 to 750 ohm by 2.5 to 3.5 mA at tt, ss_hot, ss_cold_plow, ff_hot and
sf_hot_high, and four further runs of the same study added 2.0 mA (650 and 700 ohm), 1.5 mA (700 and 750 ohm),
800 and 850 ohm at 1.5 mA, and 900 ohm at 1.5 mA at ss_hot and ss_cold_plow. Points at 1.0 mA were tried and
dropped: at ff_hot the small-signal gain at -30 dBm had fallen so far that the ladder's first run already gave
7 dBm. doc/mode_sweep.rst holds every point.

The rule was the most drain efficiency at 5 dBm that keeps P1dB at 6 dBm or more at every corner at the pads
and in the package, and gain of 10 dB. Efficiency rises as the current falls, and P1dB in the package falls
as the load line rises:

.. list-table:: Worst over the five corners and both places (doc/mode_sweep.rst)
   :header-rows: 1

   * - Load line (ohm)
     - Iq (mA)
     - Least P1dB (dBm)
     - Least drain efficiency (%)
     - Least die-level K (doc/failures.rst)
   * - 700
     - 3.5
     - 6.41 (ss_hot, package)
     - 19.36 (ff_hot, pads)
     - 1.35
   * - 750
     - 3.5
     - 5.96 (ss_hot, package)
     - 19.66 (ff_hot, pads)
     - 1.44
   * - 700
     - 3.0
     - 6.48 (ss_hot, package)
     - 20.88 (ff_hot, pads)
     - 0.96
   * - 700
     - 2.0
     - 7.22 (ss_cold_plow, package)
     - 23.88 (ff_hot, pads)
     - -0.42
   * - 850
     - 1.5
     - 6.50 (ss_cold_plow, package)
     - 26.88 (ff_hot, pads)
     - -1.27 (sf_hot_high; below 1 at all seven corners)
   * - 900
     - 1.5
     - 5.65 (ss_cold_plow, package)
     - ss_hot and ss_cold_plow only
     -

By that rule alone the point would be 850 ohm at 1.5 mA, but there die-level K was below 1 at the carrier, and
it stayed below 1 up to 3.0 mA at 700 ohm. The built point is 700 ohm at 3.5 mA. At tt there the VDDPA current
at 5 dBm is 4.43 mA and the supply power 24.15 mW (sweep) against the 5.5 mA and 28 mW lines. The mode's own
run of 2026-12-23 gives 25.22 mW, drain efficiency 18.19 % at ff_hot and 20.37 % at tt, and P1dB 8.04 dBm at
ss_hot in the package (README, 5 dBm mode).

The sweep and its K column ran on the core with full-length cascode stripes. With the half stripes, sparam at
700 ohm with IREF scaled (``signoff sim`` on copies of ``signoff/pa_5dbm.toml`` with pa_iref changed,
2026-12-23) gives a least die-level K over the seven corners and ss_hot_pahigh of 12.1 at 1.5 mA, 8.9 at 2.5 mA
and 8.1 at 3.0 mA, so the limit that set 3.5 mA no longer holds. The sweep was not run again and the point was
not moved. The studies of the main mode (crossings, coil self-resonance, package sweep,
Riso spread, settling) were not repeated in the 5 dBm mode.

Crossed supplies in the 5 dBm mode
----------------------------------

The corners pair a high cell supply with a high driver supply. ``make crossings-5dbm`` runs the 5 dBm mode's
sparam bench (die-level K and gain, code 16) at the twelve crossings of the two supplies
(``studies/crossings_5dbm.toml``): VDDPA 3.6 V with VDDD 1.62 V (pahigh) and VDDPA 3.0 V with VDDD 1.98 V
(ddhigh), at ss, tt and ff, 85 and -20 C, with the passives high at ss and low at ff. It ran on 2026-12-23, once
on the core as drawn now and once on its earlier extraction with full-length cascode stripes (doc/failures.rst).
The supplies are VDDPA / VDDD.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supplies, temperature, passives
     - Least K, full-length stripes
     - Least K, now
     - Gain now (dB)
   * - ss_hot_pahigh
     - ss, 3.6 / 1.62 V, 85 C, high
     - 0.81
     - 8.39
     - 20.03
   * - ss_cold_pahigh
     - ss, 3.6 / 1.62 V, -20 C, high
     - 1.31
     - 7.33
     - 21.81
   * - ss_hot_ddhigh
     - ss, 3.0 / 1.98 V, 85 C, high
     - 1.55
     - 8.36
     - 21.86
   * - ss_cold_ddhigh
     - ss, 3.0 / 1.98 V, -20 C, high
     - 1.78
     - 6.98
     - 24.66
   * - tt_hot_pahigh
     - tt, 3.6 / 1.62 V, 85 C, typical
     - 1.88
     - 9.70
     - 19.58
   * - tt_cold_pahigh
     - tt, 3.6 / 1.62 V, -20 C, typical
     - 2.36
     - 8.34
     - 22.00
   * - tt_hot_ddhigh
     - tt, 3.0 / 1.98 V, 85 C, typical
     - 2.62
     - 9.72
     - 20.83
   * - tt_cold_ddhigh
     - tt, 3.0 / 1.98 V, -20 C, typical
     - 2.75
     - 8.03
     - 23.82
   * - ff_hot_pahigh
     - ff, 3.6 / 1.62 V, 85 C, low
     - 3.74
     - 12.62
     - 18.04
   * - ff_cold_pahigh
     - ff, 3.6 / 1.62 V, -20 C, low
     - 4.12
     - 10.62
     - 21.01
   * - ff_hot_ddhigh
     - ff, 3.0 / 1.98 V, 85 C, low
     - 4.31
     - 12.15
     - 19.13
   * - ff_cold_ddhigh
     - ff, 3.0 / 1.98 V, -20 C, low
     - 4.17
     - 9.78
     - 22.48

Only ss_hot_pahigh was below 1, and it is now a corner of ``signoff/pa_5dbm.toml``, where every row of the mode
holds in CI. With the half stripes the least K of the twelve is 6.98 (ss_cold_ddhigh). The main mode was not
run at these crossings.
