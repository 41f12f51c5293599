Corners and crossings
=====================

The five locked corners are tt (3.3 V, 1.8 V, 27 C), ss_hot and ss_cold (3.0 V, 1.62 V, 85 and -20 C, passives
high), and ff_cold and ff_hot (3.6 V, 1.98 V, -20 and 85 C, passives low). We add a sixth sign-off corner,
ss_cold_plow, which is ss_cold with the passives low. It gives the least P1dB of any case we ran, 8.55 dBm,
because low MIM capacitance detunes the output network at the supply where the swing is shortest. It is
listed in ``signoff/pa.toml``, so every row holds there in CI.

Crossings
---------

Each bench of ``signoff/pa.toml`` was run once at the crossings of the specification's ranges that the corners
leave out, with ``make crossings`` on 2026-12-21 (``signoff sim studies/crossings.toml`` with every bench,
``--samples 0``). The drawn core is extracted, as in the sign-off runs. The supplies are VDDPA / VDDD.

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
   * - sf_cold, sf_hot
     - sf, 3.3 / 1.8 V, -20 and 85 C, typical
   * - fs_cold, fs_hot
     - fs, 3.3 / 1.8 V, -20 and 85 C, typical
   * - tt_phigh, tt_plow
     - tt, 3.3 / 1.8 V, 27 C, high and low

.. list-table:: Figures at the crossings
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
     - tt_plow
   * - Output at 0 dBm drive, dBm (at least 8)
     - 12.24
     - 12.98
     - 13.32
     - 14.85
     - 14.38
     - 14.48
     - 13.85
     - 14.59
     - 14.31
   * - P1dB, dBm (at least 8)
     - 8.74
     - 10.76
     - 11.36
     - 13.04
     - 12.79
     - 12.23
     - 11.60
     - 12.76
     - 12.32
   * - Drain efficiency at 8 dBm, % (at least 20)
     - 25.72
     - 25.58
     - 25.33
     - 23.48
     - 22.91
     - 23.64
     - 23.10
     - 23.22
     - 23.47
   * - Transducer gain, dB (at least 10)
     - 20.55
     - 20.88
     - 23.03
     - 24.93
     - 22.86
     - 25.69
     - 23.30
     - 25.36
     - 23.19
   * - Least K (above 1)
     - 3.85
     - 5.78
     - 3.99
     - 2.90
     - 2.66
     - 4.12
     - 4.06
     - 2.83
     - 4.17
   * - Odd-mode loop gain (at most 0.5)
     - 0.422
     - 0.421
     - 0.392
     - 0.376
     - 0.363
     - 0.377
     - 0.364
     - 0.377
     - 0.428
   * - Odd-mode margin, degrees (goal at least 45)
     - 68.3
     - 68.1
     - 55.9
     - 64.4
     - 62.4
     - 63.0
     - 60.9
     - 57.2
     - 69.4
   * - Driver loop phase margin, degrees (at least 45)
     - 82.6
     - 93.9
     - 93.8
     - 89.6
     - 88.7
     - 91.7
     - 91.2
     - 90.2
     - 90.3
   * - Start-up, ns (at most 1000)
     - 603
     - 558
     - 495
     - 441
     - 490
     - 500
     - 564
     - 473
     - 527
   * - Iq error after trim, % (at most 6)
     - 1.50
     - 1.10
     - 1.51
     - 1.17
     - 1.17
     - 0.25
     - 0.25
     - 1.41
     - 1.00
   * - Trim law departure, % (goal at most 1.0)
     - 0.57
     - 0.37
     - 0.37
     - 0.94
     - 0.59
     - 0.95
     - 0.82
     - 0.37
     - 0.36
   * - Supply power at 8 dBm, mW (at most 60 at tt)
     - 29.4
     - 33.5
     - 33.8
     - 34.6
     - 37.0
     - 36.9
     - 38.7
     - 36.9
     - 36.7

Every row of the specification and every project goal holds at every crossing. The third harmonic at 8 dBm is
at most -54.4 dBc and the peak cascode drain-source voltage at most 5.90 V.

- Two fixes came from an earlier pass of the same runs. The slow corners with low passives gave the least P1dB
  (8.55 dBm cold, 8.74 dBm hot), so ss_cold_plow became a sign-off corner. The trim law's one constant was
  refitted from 23.4 to 23.7 units, because fs read 1.16 % of departure at code 31 against the goal of 1.0 %;
  the refit brought it to 0.95 %.
- The design target of 9 dBm of P1dB is missed at ss_cold_plow and ss_hot_plow. The specification's 8 dBm
  holds.
- ff at low supply is the case the review asked for (fast and hot at low supply). It loses gain (20.9 dB) and
  output, but compression stays above 10.7 dBm because the ff thin device keeps its knee low.

Coil self-capacitance
---------------------

The specification's coil is an inductor with series resistance for Q of 15, and every row uses it. A real
spiral also has capacitance across its winding and to the substrate. ``make coil-study``
(``studies/coil_capacitance.py``) gives every coil of the splitter, combiner and match the capacitance of the
kit spiral nearest its size, never a smaller one, taken from the kit's spiral models, and reruns large_signal
and sparam at ss_hot and ff_hot on a copy of the project.

.. list-table:: Rows with the kit spirals' capacitance on every coil (``make coil-study``, 2026-12-21)
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_hot
   * - Transducer gain, small signal (dB, limit at least 10)
     - 8.47
     - 7.86
   * - Least K, 0.1 to 10 GHz
     - 15.9
     - 22.8
   * - Output at the secant search's largest drive (dBm)
     - 1.24 at 7.2 dBm of drive
     - 3.01 at 6.1 dBm of drive
   * - P1dB and drain efficiency at 8 dBm
     - no value
     - no value

The nearest kit spiral at least as large as each of the five coils is the kit's largest, ind_05_220 (9.92 nH),
so each coil got 205 fF across it and 224 fF to the substrate at each end. The combiner arms then resonate near 2.5 GHz, the gain falls under the
specification's 10 dB and the output saturates far under 8 dBm, so large_signal never reaches its 8 dBm drive.
We stopped the run by hand after three transients at each corner, each of which took about ten CPU minutes.
The rows hold only for coils of the specification's kind, whose self-resonance lies well above the carrier;
the README states this limit. Bringing the spirals on die would need arms of lower impedance, and so a lower
load line, which the P1dB and efficiency trade above does not leave room for.

Merged against unmerged extraction
----------------------------------

Every row simulates the drawn core from its Magic extraction with each finger array merged into one device,
which keeps the transients some 50 times faster. The kit's nfet cards set rbodymod = 1 with 50 ohm body
resistors per instance, and the kit's wrapper passes no body resistor through, so a merge must keep one
instance's body network for each finger. ``layout/merge_fingers.py`` writes each array as one finger repeated
by m, with mult = m for the mismatch of the whole area.

``make merge-check`` (``python3 studies/merge_check.py``) runs sparam, sparam_package and odd_loop on the
merged and on the unmerged extraction at the seven corners of ``signoff/pa.toml``. On 2026-12-22, on the
design of this issue, every figure agreed to within 5e-5: gain, die-level K, K with the stated and the
chip-scale package and at the window's edges, the odd-mode loop gain and its margin. The merge stays.

The first form of the merge wrote one device of nf = 64, and carried 64 times the array's body resistance.
On the previous design it read die-level K high by up to 0.37 (2.53 against 2.19 at ss_hot, 4.19 against
3.82 at ss_cold_plow) and the gain within 0.28 dB, while the odd-mode figures agreed within 0.001
(``python3 studies/merge_check.py`` of the same day, before the merge was changed).
