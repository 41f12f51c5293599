Attempts on missed limits
=========================

Each attempt names what was changed, the figure it gave and the run that made it. The first three sections are
from the first cut, on schematic netlists, made with ``signoff sim signoff/pa.toml BENCH --corner CORNERS`` on
2026-12-21. The later ones name their runs; "the full run" is ``signoff run signoff/pa.toml`` of the same day
on the drawn core, whose figures the README lists.

Odd-mode loop gain at ss_hot
----------------------------

The first full run (``signoff run signoff/pa.toml``) gave 0.504 at ss_hot against the specification's 0.5, with
Riso at 900 ohm (twice the 450 ohm drain port). At the D1 plane the core side holds Riso/2 in parallel with the
cell's 194 fF, so a larger Riso leaves the plane less matched.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst loop_gain_max over tt, ss_hot, ss_cold, ff_cold
     - Run
   * - 1
     - Riso swept by its length (W 2 um): about 712, 618, 525, 460 and 411 ohm at tt
     - 0.435, 0.394, 0.344, 0.369 and 0.410
     - ``signoff sim signoff/pa.toml odd_loop --corner tt,ss_hot,ss_cold,ff_cold``, once a length
   * - kept
     - Riso 493 ohm (L 1.8 um), the least worst case
     - 0.343 at ff_cold, met
     - the same

P1dB at ss_hot and ss_cold
--------------------------

The first full run gave P1dB of 7.36 dBm at ss_hot, and none at ss_cold, where the driver expanded by 4 dB and
1 dB of compression was not bracketed within three extra steps.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - P1dB at ss_hot / ss_cold
     - Run
   * - 1
     - Driver doubled (nfet 220 um, pfet 440 um, regular Vt)
     - 7.76 dBm / not bracketed (expansion 1.2 dB)
     - ``signoff sim signoff/pa.toml large_signal sparam drive --corner tt,ss_hot,ss_cold,ff_cold``
   * - 2
     - Low-Vt driver (nfet_01v8_lvt 80 um, pfet_01v8_lvt 160 um at L 0.35 um)
     - 5.85 / 7.29 dBm; gain now 21.6 to 24.4 dB over the corners
     - the same
   * - 3
     - Cascode widened from 480 to 720 um
     - 2.12 / 3.16 dBm; the extra drain capacitance detuned the combiner arms, so this was taken back
     - the same, with ``odd_loop iq_trim``
   * - 4
     - Thin device widened from 160 to 240 um (3.75 um fingers), splitter gate-side MIM cut to 34 fF, replica
       thin device 7.5 um; chosen from a back-end sweep of 160, 200, 240 and 280 um
     - 8.62 / 8.61 dBm, met
     - ``signoff sim signoff/pa.toml large_signal sparam odd_loop iq_trim drive --corner tt,ss_hot,ss_cold,ff_cold``

Untrimmed quiescent current at ff_cold
--------------------------------------

This is the plan's design target (within 10 % of 6 mA at code 16), not a row of the specification. With the wider
thin device the current at ff_cold read 7.04 mA and the trimmed error 5.5 %, because the replica's cascode sat in
triode with its drain at VB.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - I16 / trimmed error at ff_cold
     - Run
   * - 1
     - 40 kohm level shift between the replica drain and VB, with a 0.75 um diode sink
     - 6.47 mA / 3.9 %; start-up slowed to 807 ns at ss_cold
     - ``signoff sim signoff/pa.toml iq_trim startup --corner tt,ss_hot,ss_cold,ff_cold``
   * - 2
     - 20 kohm shift with a 1.5 um sink and the pfet output at 18/16 of the DAC
     - 6.61 mA / 3.7 %, start-up 516 ns at worst, kept
     - the same

Odd-mode loop gain against its design target
--------------------------------------------

The design target is 0.35, under the specification's 0.5. All runs are
``signoff sim signoff/pa.toml odd_loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0``, with only the
length of Riso (res_high_po, W 2 um) changed in ``spice/pa_core.spice`` and ``layout/pa_core.tcl``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst loop_gain_max over the five corners
     - Netlist
   * - 1
     - Riso L 1.6, 1.7, 1.75, 1.77, 1.8, 2.0 and 2.2 um with the first-cut combiner
     - 0.370, 0.357, 0.351, 0.348, 0.344, 0.347 and 0.365; 1.77 um kept, 0.356 over the mismatch samples at ff_cold
     - schematic core
   * - 2
     - The same core drawn and extracted (Riso L 1.77 um)
     - 0.390 at ss_hot (``signoff run signoff/pa_core.toml``, tt, ss_hot and ff_cold)
     - extracted core
   * - 3
     - Combiner re-centred on the extracted core (doc/failures.rst), then Riso L 0.5, 0.8, 1.2, 1.4, 1.6, 1.77,
       2.4, 3.0, 3.6 and 4.2 um
     - 0.544, 0.494, 0.432, 0.427, 0.458, 0.482, 0.554, 0.605, 0.646 and 0.679
     - extracted core

The least worst case, about 0.43, lies at L 1.2 to 1.4 um, and the target is not met. The figure has a floor
that Riso cannot move. Where the phase of L never crosses zero (ff), the figure is abs(L) at 0.1 GHz, which is
the mismatch of Riso/2 to the 450 ohm reference, so it grows as Riso falls. Near the carrier the core side is
dominated by its 320 fF, which is far from 450 ohm whatever Riso is, so it grows as Riso rises. The damping,
read from odd_margin_deg, grows steadily as Riso falls (ss_hot 39 degrees at 2.4 um, 52 at 1.4 um, 56 at
1.2 um), so we keep L = 1.2 um (about 395 ohm at tt): 0.432 at ff_cold and 0.434 at ss_cold_plow in the
full run, within the specification's 0.5, and 0.392 over the tt mismatch samples.

Trimmed quiescent current over mismatch at ff_cold
--------------------------------------------------

The design target is 4.5 %, under the specification's 6 %. The first run with the new lock gave 5.92 % at
ff_cold sample 19, with the replica cascode in triode.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst iq_trimmed_mismatch at ff_cold
     - Run
   * - 1
     - First cut, 20 kohm resistive shift from VB
     - 5.92 %
     - ``signoff run signoff/pa.toml``, schematic core
   * - 2
     - Study only: an ideal amplifier holding the replica drain at 0.72 VDDD, to bound what a shift can give
     - law departure at most 0.8 %, held-code drift 0.6 to 1.4 %
     - scratch decks, not in the design
   * - 3
     - Common-gate pfet shift referenced to VDDD, replica cascode 30 um, output pfet equal to the input pfet
     - 3.35 %
     - ``signoff sim signoff/pa.toml iq_trim --corner tt,ss_hot,ss_cold,ff_cold,ff_hot``, schematic core
   * - kept
     - The same, with the replica pair's diffusion squares taken off to match the drawn cells
     - 2.00 % (2.81 % at tt sample 15)
     - the full run, extracted core

Drain efficiency at high supply against P1dB at low supply
----------------------------------------------------------

The design targets are at least 22 % drain efficiency at 8 dBm and at least 9 dBm of P1dB at every corner.
Efficiency is least at ff_hot (3.6 V) and P1dB at ss_hot (3.0 V).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Efficiency at ff_hot / P1dB at ss_hot
     - Run
   * - 1
     - First cut, 450 ohm load line, arms 251 ohm to OUTC of 70 ohm
     - 20.91 % / 8.61 dBm
     - ``signoff sim signoff/pa.toml large_signal --corner tt,ss_hot,ss_cold,ff_cold,ff_hot``, schematic core
   * - 2
     - Arms re-centred as 203 ohm quarter-wave sections on the extracted core, OUTC at 46 ohm, no step in the
       match; 0.77 to 0.85 dB of output network loss
     - 21.33 % / 9.29 dBm
     - the full run, extracted core

P1dB now meets its target at the five locked corners, though not at the added corner ss_cold_plow (8.55 dBm),
and efficiency does not meet its target. The two pull the load line apart. From the first cut,
efficiency at 8 dBm rose 2.1 points at tt for 1.76 dB more load line (300 to 450 ohm), so 22 % at ff_hot needs
about 0.6 dB more, which would take about 0.6 dB off P1dB at ss_hot and leave it under 9 dBm. A higher load
line also needs OUTC under 50 ohm, which the match's series DC block cannot step down to, or more capacitance at
the drain, which raises the arms' loss. We keep 450 ohm: P1dB at low supply serves the specification's
main figure, and efficiency keeps 1.3 points over its 20 % limit.

Rollett K with the package
--------------------------

The project row k_factor_package must hold K above 1 from 0.1 to 10 GHz at every corner through the package
of the datasheet (doc/datasheet.rst, Package). Each attempt below was run on a copy of the project with only that change, as
``signoff sim signoff/pa.toml sparam_package --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_cold_plow -j 3``
on 2026-12-21, with the stated package unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Least K over the six corners
     - Run
   * - 1
     - None: one ground pin of 0.2 nH for the whole macro
     - -0.35 (ff_cold, 0.88 GHz); with the supply wires at 1 pH, -0.37 (ss_hot, 2.60 GHz)
     - the bench with pa_top as it was, the second with ``--at l_supply=1p``
   * - 2
     - Cells, combiner and match on their own ground pin, bias on VSS
     - -9.65 (ss_cold, 4.95 GHz)
     - the bench
   * - 3
     - Bias on the cells' ground as well
     - 0.81 (ss_hot, 2.88 GHz); 0.89 at ff_cold, 1.10 GHz
     - the bench
   * - 4
     - 3 with the VDDPA snubber (6.7 ohm, 20 pF)
     - 0.81 (ss_hot, 2.88 GHz); 1.90 at ff_cold
     - the bench
   * - 5
     - 4 with decoupling from VDDD to VSS at the driver, 5 ohm and 20 pF, or 80 ohm and 20 pF
     - 1.005 and 0.90 (ss_hot, 2.88 GHz)
     - the bench, ideal R and C in pa_front
   * - 6
     - 4 with the two grounds joined on the die, through 0.01 ohm, 100 ohm, or 5 ohm and 20 pF
     - 0.95 (ff_cold, 4.90 GHz), 0.69 (ss_hot, 2.88 GHz), -4.95 (tt, 2.19 GHz)
     - the bench, ideal R and C in pa_top
   * - 7
     - 3 with the VDDD damper to VSSPA (48 ohm, 10.9 pF) and no VDDPA snubber
     - 1.41 (ff_cold, 1.08 GHz); -0.93 with 0.5 nH supply wires
     - the bench, the second with ``--at l_supply=0.5n``
   * - kept
     - 4 with the VDDD damper to VSSPA (48 ohm, 10.9 pF)
     - 1.87 (ss_cold, 10 GHz)
     - the bench in the project

Attempt 5 meets the limit by 0.005 at ss_hot, so it was not kept. The damper of the kept design works through
the driver. On scratch decks at ss_hot with an 80 ohm damper in place, feeding the driver alone from an ideal
supply referred to VSS took least K back to 0.98, and referred to VSSPA to 0.72. The resistance, not the
decoupling, takes the path out.

The damper's resistor was sized against the corners of the package range, each a run of the bench with
``--at``. The last column is the least of the four.

.. list-table::
   :header-rows: 1

   * - RDAMP (ohm)
     - Stated package
     - Ground pins 0.3 nH
     - Supply pins 0.5 nH
     - Supply pins 2 nH
     - Least
   * - 26
     - 1.64
     - 1.53
     - 2.03
     - 1.42
     - 1.42
   * - 35
     - 1.75
     - 1.60
     - 1.90
     - 1.49
     - 1.49
   * - 43
     - 1.83
     - 1.59
     - 1.77
     - 1.53
     - 1.53
   * - 48, kept
     - 1.87
     - 1.56
     - 1.69
     - 1.56
     - 1.56
   * - 53
     - 1.90
     - 1.53
     - 1.64
     - 1.57
     - 1.53
   * - 64
     - 1.94
     - 1.41
     - 1.53
     - 1.60
     - 1.41
   * - 72
     - 1.91
     - 1.32
     - 1.47
     - 1.61
     - 1.32
   * - 81
     - 1.81
     - 1.24
     - 1.43
     - 1.62
     - 1.24

With RDAMP at 48 ohm, CDAMP at 5.5 pF gave 1.85, 1.47 and 1.58 at the stated package, 0.3 nH ground pins and
0.5 nH supply pins, and 20 pF gave 1.87, 1.60 and 1.74, against 1.87, 1.56 and 1.69 at 10.9 pF. RSNUB at 3.3
and 13 ohm gave 1.87 and 1.86 with the stated package, and 1.67 and 1.54 with 0.5 nH supply pins. C4 at 10.9 pF
gave 1.87 with the stated package and 0.84 (ff_cold) with 0.5 nH supply pins.

Ground window through the package
---------------------------------

The design goal is K above 1 for every supply wire from 0.1 to 2 nH with each ground wire up to 0.3 nH. The
window is the largest ground wire at which that holds. Attempts 1 to 6 ran on scratch decks made from the
sparam_package run of 2026-12-22 at each corner named, with ideal R and C at the pins in place of the on-die
elements, over supply wires of 0.1, 0.5 and 2 nH and ground wires of 0.05 to 0.3 nH (144 packages a corner).
Attempts 7 and the kept design ran on the project with kit devices, by ``make package-sweep``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Window, least K inside it (where)
     - Corners run
   * - 0
     - The design before this work: separate grounds, VDDPA 29 pF with a 6.7 ohm snubber, VDDD damper
     - none, 0.20 at 0.05 nH (ss_hot, 2.32 GHz)
     - ss_hot
   * - 1
     - 1 ohm between VSS and VSSPA on the die
     - 0.2 nH, 1.19; 0.94 at 0.3 nH
     - ss_hot
   * - 2
     - 0.5 ohm strap, 4 um MIMs at the drains for the gain peak
     - 0.05 nH, 2.08; 0.94 at 0.1 nH (ff_cold, 4.4 GHz)
     - tt, ss_hot, ss_cold, ff_cold, ff_hot, ss_cold_plow
   * - 3
     - 2 with the VDDPA and VDDD decoupling recast: 72 sets of bare and damped capacitors, 1 to 5 ohm and 30
       to 120 pF on VDDPA, 1 to 10 ohm and 10 to 30 pF on VDDD, then 60 drawn at random with bare parts
     - 0.1 nH at best, 1.53; 0.82 at 0.2 nH
     - ff_cold, ss_hot, tt
   * - 4
     - 2 with less gain: a 25 to 100 ohm shunt at RFIN, 30 or 60 ohm splitter arms, a shorter Rf
     - 0.05 nH, 1.29 to 2.62; no better than 2
     - ff_cold, ss_hot
   * - 5
     - 2 with the splitter on VSSPA, with and without the strap
     - 0.05 nH, 1.09 at best
     - ff_cold, ss_hot
   * - 6
     - 0.3 ohm strap, 80 pF with 3 ohm on VDDPA, no VDDD decoupling, drain MIMs of 3 to 5 um
     - 0.2 nH, 1.06; 0.28 at 0.3 nH
     - every corner
   * - 7
     - 6 on kit devices, drain MIMs of 4 um
     - 0.1 nH, 1.34; 0.93 at 0.2 nH (ff_cold, VDDPA and VDDD at 2 nH)
     - every corner
   * - 8
     - 7 with 4.0 ohm on VDDPA and 5 um drain MIMs
     - 0.2 nH, 1.08 (ff_cold); 0.3 nH fails at tt and ff_cold. With the crossings, 0.1 nH: 0.93 at 0.2 nH
       (sf, 3.6 V, -20 C)
     - every corner and crossing, ``make package-sweep``
   * - 9
     - 8 with 36 ohm of poly in series with each splitter arm, which lowers the arms' Q to about 4
     - 0.2 nH with the crossings (1.06 at sf, 3.6 V, -20 C), but P1dB fell to 7.71 dBm at ss_cold_plow
     - every corner, ``signoff sim signoff/pa.toml ... --out build/try3``
   * - kept
     - 8 with the output network of the efficiency work below (L-section arms on the drain's own
       capacitance, no capacitor at OUTC, no drain MIMs)
     - 0.3 nH at every sign-off corner, 1.04 at its edge (ff_cold); 0.2 nH with the crossings, where sf and fs
       at 3.6 V and -20 C hold only to 0.2 nH
     - every corner and crossing, ``make package-sweep``

The goal of 0.3 nH holds at the seven sign-off corners but not at every crossing. The output current must
return to the board through the ground wires, and the driver and the cells see that bounce with the RF ports
on the board. A shunt at the input did not move the window, and damping the splitter arms did but cost the
specification's P1dB. The L-section arms of the efficiency work moved it from 0.2 to 0.3 nH. We have not
isolated which of their changes does it. The datasheet states 0.2 nH for every corner and
crossing, and 0.3 nH at the sign-off corners.

Decoupling the driver's supply on the die
-----------------------------------------

The driver's pull-up current should close on the die, so that the VDDD wire does not carry RF. Each attempt
was run on the same scratch decks as above, from the design of attempt 6, over every corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Least K, grounds to 0.05 nH / grounds to 0.2 nH / stated package
     - Gain spread over the supply wires
   * - 1
     - Bare MIM from VDDD to VSS, 5, 10 or 20 pF
     - 0.33, -0.58 and -0.03 / -1.27 to -0.91 / -1.00 to 0.93
     - 0.5 to 0.9 dB
   * - 2
     - 20 to 80 pF with 2 to 20 ohm in series, from VDDD to VSS
     - 1.73 to 2.58 / 0.79 to 0.84 / 0.95 to 1.02
     - 0.5 to 0.9 dB
   * - 3
     - The inverter fed through 5 to 20 ohm from VDDD, with 20 to 100 pF to VSS after it
     - 1.70 / 0.80 to 0.89 / 0.98 to 1.08
     - 0.3 dB
   * - kept
     - No RF decoupling at the driver
     - 2.22 / 1.06 / 1.19
     - 1.2 dB

Attempt 3 takes the VDDD wire out of the gain (0.3 dB of spread) but halves the window. We keep the driver
without decoupling, so the window is 0.2 nH, and note that its gain moves by up to 1.2 dB with the VDDD wire.

Drain efficiency with a second lever
------------------------------------

The design targets are at least 22 % drain efficiency at 8 dBm and at least 9 dBm of P1dB at every sign-off
corner. Efficiency is least at 3.6 V and 85 C and P1dB at ss_cold_plow, and moving the load line of the pi
arms alone could not give both. Each attempt ran on a copy of the project with the package work's first
output network (4 um drain MIMs), as
``signoff sim studies/crossings.toml large_signal sparam --corner ff_hot,sf_hot_high,ss_cold_plow,tt
--samples 0 -j 2 --out build/eff_N`` on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Efficiency at ff_hot and sf_hot_high
     - P1dB at ss_cold_plow
     - Run
   * - 0
     - None, pi arms, about 370 ohm at the drain
     - 21.56 % / 21.37 %
     - 8.40 dBm
     - ``build/eff_0``
   * - 1
     - Second-harmonic traps from D1 and D2 to VSS: 40.7 nH, 41.8 ohm and a 3.45 um MIM (4.90 GHz), drain
       MIMs removed
     - 21.55 % / 21.37 %
     - 8.46 dBm
     - ``build/eff_1``
   * - 2
     - L-section arms on the drain's own capacitance: OUTC and drain MIMs and the feed tuning MIM removed,
       arms 10.42 nH and 10.69 ohm, feed 8.56 nH and 8.79 ohm, DC block 28.8 um squares, three; 370 ohm and
       0.54 dB of network loss
     - 21.79 % / 21.77 %
     - 8.59 dBm
     - ``build/eff_2``
   * - 3
     - As 2 at 430 ohm: arms 10.83 nH and 11.11 ohm, feed 8.35 nH and 8.57 ohm, DC block 36.6 um squares
     - 22.60 % / 22.49 %
     - 8.88 dBm
     - ``build/eff_3``
   * - 4, kept
     - As 2 at 480 ohm: arms 11.0 nH and 11.29 ohm, feed 8.28 nH and 8.50 ohm, DC block 55 um squares
     - 23.17 % / 22.98 %
     - 9.02 dBm
     - ``build/eff_4``

The trap did nothing, because at 8 dBm the cells still run close to class A and carry little second-harmonic
current, and it slowed the odd-mode kick's decay ten times. Efficiency there follows the rise of the DC current
with drive, which falls with less network loss and a higher load line. P1dB at ss_cold_plow rose with the load
line as well, because the output stage alone compresses only near 10.6 dBm and the soft compression of the
driver, the splitter and the cells' gates sets the 1 dB point. More output-stage gain needs less gate drive.

On the whole design at the seven sign-off corners (``signoff sim signoff/pa.toml large_signal iq_trim dac_law
--corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_cold_plow,fs_hot_high --samples 0 --out build/try4_ls``), attempt
4 gave drain efficiency of at least 23.02 % (fs_hot_high) and P1dB of at least 9.15 dBm (ss_cold_plow), so
both targets are met there. Its costs are a small-signal gain of 26.74 dB at ff_cold, over the 26 dB of the
gain target, an odd-mode loop gain of 0.457 at ss_hot (0.434 before), and HD3 of -46 dBc (-53 dBc before),
still far under the stretch row's -30 dBc.

P1dB in the integration environment
-----------------------------------

The project rows ask for at least 8 dBm of P1dB and 20 % drain efficiency at 8 dBm in the integration
environment (the stated package on every pin, the RF source and load on the board, and every coil resonating at
2.5 times the carrier at its own L and Q there), and the design target is 9 dBm there as at the pads. With the
18 pF DC block the package put 8.65 dBm at ss_hot and 8.81 dBm at ss_cold_plow against 9.37 and 9.15 dBm at the
pads (``signoff sim signoff/pa.toml large_signal --corner tt,ss_hot,ss_cold_plow,sf_hot_high --out
build/ls_base``). The rows were met, the target was not.

To find where the package spends the margin, the wires were set to 1 pH group by group at ss_hot with a scratch
command bench. It runs the package ladder of large_signal (the same ``point`` and ``ladder`` functions) without
the model, through ``signoff sim`` on a scratch configuration that includes ``signoff/pa.toml``.

.. list-table::
   :header-rows: 1

   * - Wires of the stated package kept
     - P1dB at ss_hot (dBm)
   * - none (the pads)
     - 9.37
   * - RFIN and RFOUT leads
     - 8.99
   * - RF leads and both grounds
     - 8.83
   * - RF leads and VDDD
     - 9.01
   * - RF leads and VDDPA
     - 8.97
   * - every wire but the RF leads
     - 9.23
   * - every wire
     - 8.68

The RF leads cost 0.38 dB and the ground wires 0.16 dB. The VDDPA wire, which takes the feed coil's cold end
off the ideal supply, costs 0.02 dB. The output lead adds about +j15 ohm to the load, which raises the cells'
load line from about 490 to 630 ohm by hand. Each attempt below is the same scratch bench on a copy of the
project with one change in ``xschem/pa_match.sch``, at the pads and in the package, on 2026-12-22
(``signoff sim build/scratch/explore.toml explore --corner ss_hot,sf_hot_high,ss_cold_plow`` in
``build/var/NAME``).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - P1dB at ss_hot, pads / package (dBm)
     - P1dB at ss_cold_plow, pads / package (dBm)
     - Efficiency at sf_hot_high, pads / package (%)
     - Run
   * - 0
     - None: 18 pF DC block, decoupling 80 pF in series with 4.0 ohm at VDDPA
     - 9.37 / 8.68
     - 9.15 / 8.81
     - 22.96 / 24.21
     - ``build/ls_base``, ``build/ls_base2``
   * - 1
     - Feed coil's cold end held on die: the 80 pF MIM bare on the cold end, the 4.0 ohm resistor between it
       and the VDDPA pin
     - 9.28 / 8.53
     - not run
     - 22.96 / 24.27
     - ``build/var/v1``
   * - 2
     - As 1 with a 6 pF DC block
     - 9.29 / 8.87
     - not run
     - 22.37 / 23.75
     - ``build/var/v2``
   * - 3
     - As 1 with a 4.5 pF DC block
     - 9.26 / 9.00
     - not run
     - 22.09 / 23.50
     - ``build/var/v3``
   * - 4
     - 4.5 pF DC block alone
     - 9.34 / 9.12
     - 8.76 / 8.95
     - 22.08 / 23.39
     - ``build/var/v4``
   * - 5
     - 3.5 pF DC block, which takes back the whole lead
     - 9.27 / 9.23
     - 8.54 / 8.86
     - 21.73 / 23.07
     - ``build/var/v5``
   * - 6
     - 6 pF DC block
     - 9.37 / 9.00
     - 8.91 / 8.96
     - 22.36 / 23.64
     - ``build/var/v6``
   * - 7
     - 8 pF DC block
     - 9.38 / 8.90
     - 9.01 / 8.94
     - 22.57 / 23.82
     - ``build/var/v7``

Holding the cold end did not help. The 4.0 ohm resistor in the supply drops about 35 mV and costs 0.09 dB at
the pads, more than the 0.02 dB that the VDDPA wire takes. Taking back the lead with a smaller DC block raises
P1dB in the package at ss_hot by 0.55 dB at 3.5 pF, but at ss_cold_plow the pads lose 0.6 dB, because there
the soft compression of the driver and the cells' gates sets the 1 dB point and a lower load line needs more
gate drive. In the package at ss_cold_plow P1dB stays between 8.86 and 8.96 dBm for every block from 3.5 to
8 pF. We keep 7 pF, between attempts 6 and 7, and do not reach the 9 dBm target at ss_cold_plow at the pads or
in the package. The kept network's figures at every corner are in doc/corners.rst (integration environment).

Ground window with the driver and the bias drawn
------------------------------------------------

The first extraction of the two blocks took least K at the 0.3 nH edge of the ground window (a goal of
``signoff/pa.toml`` and a row of ``signoff/pa_5dbm.toml``) to 0.05 at ss_cold, and at the 0.2 nH edge to 0.45
(doc/failures.rst). Each attempt ran sparam_package in the working tree with ``signoff sim signoff/pa.toml
sparam_package --samples 0`` on 2026-12-22, at the corners named. Attempts 2 to 4 used stand-ins before the
blocks were redrawn: an ideal resistor in pa_feed for the bias's feed, and for a smaller DC block a copy of
the driver's merged extraction with the MIM resized and its capacitors to RFIN scaled by the plate's area.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Least K at the 0.2 nH / 0.3 nH edge
     - Corners run
   * - 0
     - Both blocks drawn as first cut (DC block 6 pF, bias on VDDD)
     - 0.45 / 0.05 (ss_cold)
     - the seven sign-off corners
   * - 1
     - The bias's ground on VSS in place of VSSPA
     - 0.46 / 0.05 (ss_cold)
     - the seven sign-off corners
   * - 2
     - The bias fed through 100, 300 or 1000 ohm, DC block 6 pF
     - 1.15 / 0.68, 1.11 / 0.64, 1.10 / 0.63 (ss_cold)
     - tt, ss_hot, ss_cold, ff_cold
   * - 3
     - 2 at 100 ohm, the DC block's capacitance to RFIN at 0.5 and 0.25 of its value, then the DC block at
       38 and 27 um
     - 1.32 / 0.92, 1.34 / 1.04, 1.31 / 0.91, 1.34 / 1.02 (ss_cold at 0.3 nH, ss_hot at 0.2 nH)
     - the seven sign-off corners
   * - 4
     - 3 with the 27 um DC block and the feed at 20, 40, 60, 70, 85 and 150 ohm
     - at 0.3 nH 0.57, 0.91, 1.045, 1.038, 1.028 and 1.001 (ss_cold)
     - ss_cold, ss_hot, ff_cold (150 ohm: the seven)
   * - kept
     - Both blocks redrawn: RFEED (res_high_po, 11.46 by 1.36 um, about 75 ohm) in pa_bias and a 27 um DC block
       (1.5 pF) in pa_driver, extracted
     - 1.34 / 1.03 (ss_hot / ss_cold)
     - the seven sign-off corners, and ``.ci/run``

The feed acts as a damper: too little resistance leaves the bias's 140 fF loading the VDDD wire's resonance,
and too much leaves it undamped, with the best figure near 60 to 85 ohm. 75 ohm sits in the middle of that
range, so the kit's resistor corners (plus or minus 14 %) keep the edge above 1.02. The smaller DC block
lowers small-signal gain by 1.2 dB (25.56 to 24.39 dB at tt, both blocks drawn), and P1dB at ss_cold_plow
moved from 8.98 to 8.90 dBm in a large_signal run with the stand-ins. With either block drawn alone the 0.3 nH
edge read 0.69 (driver) and 0.40 (bias) at ss_cold.

Die-level K of the 5 dBm mode on crossed supplies
-------------------------------------------------

At ss, 85 C, passives high, VDDPA 3.6 V and VDDD 1.62 V (ss_hot_pahigh of ``signoff/pa_5dbm.toml``) die-level K
read 0.81 at code 16 against the limit of 1 (doc/failures.rst). The attempts ran on 2026-12-23. "Deck copies"
are copies of the sparam deck that ``signoff sim signoff/pa_5dbm.toml sparam --corner ss_hot_pahigh`` wrote,
changed as named and run with ngspice. The large-signal figures are from ``signoff sim CONFIG large_signal
--corner tt,ss_hot,ss_cold_plow,ff_hot --samples 0`` in both modes, with the change in the schematic and as a
stand-in in the merged extraction of the core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Least K at ss_hot_pahigh, code 16
     - Other figures
   * - 1
     - A resistor in series with each cell's C2 (R2, res_high_po 20 by 1.2 um, 40 ohm); 20, 30 and 50 ohm in deck
       copies
     - 1.98; 1.20, 1.53 and 2.04
     - P1dB at ss_cold_plow fell from 8.95 to 8.11 dBm in the main mode and from 8.39 to 7.40 dBm in the 5 dBm
       mode, because the cascode's gate now swings with the drain. Taken back.
   * - 2
     - The mode's idle current raised by IREF to 4.0, 4.5 and 5.0 mA, deck copies
     - 1.17, 1.44 and 1.66
     - Each 0.5 mA adds about 1.65 mW at tt to a supply power of 24.36 mW against the 28 mW line. Not taken.
   * - 3
     - The extraction's drain-to-mid capacitance scaled by 0.85, 0.7, 0.5 and 0.3, deck copies; then by 0.7 as
       a stand-in
     - 2.48, 4.43, 7.48 and 10.97
     - At 0.7: main-mode P1dB 8.80 dBm at ss_cold_plow and drain efficiency 22.13 % at ff_hot. This located
       the cause in the layout.
   * - 4
     - The cascode's metal-1 stripes over 65 % of each finger from its via end (33.0 fF), drawn and extracted
     - not run
     - Main mode at ff_hot, sf_hot_high and ss_cold_plow: drain efficiency 21.97 % (sf_hot_high) and P1dB
       8.73 dBm (ss_cold_plow). Not kept.
   * - kept
     - The stripes over the half of each finger that holds their vias (25.7 fF), drawn and extracted
     - 8.39
     - The full run's figures are in the README: K at least 5.48 in the main mode and 5.22 in the 5 dBm mode,
       main-mode P1dB 8.63 dBm and drain efficiency 21.81 % at their worst corners.

The coupling raised the cells' gain and efficiency as well as their output reflection, so each step of it taken
out costs a little of both. The drain efficiency target of 22 % is missed by 0.19 points at sf_hot_high with
the half stripes, and by 0.03 points with 65 % stripes. We kept the half stripes for the wider margin of K, at
the die and at the edges of the ground window.

