Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan. They worked
cases by hand and with short calculations; nothing was simulated at review. A second reading of the plan added
case E1. The first cut was then reviewed as built (R15 to R21), with short runs of the project's benches, and
the drawn core, the model and the datasheet after it (R22 to R27, and R29, R31 and R32 of the review of the
later plan), the package work as built (R36 to R40 and R44 of the fourth review and of the review of the
integration plan), the second match as built (R24, R28, R29, R30 and R41 to R43), and the power-down plan as
built (R33 to R35). Each finding below has the run or test that covers it in this project. "The full run" is
``signoff run signoff/pa.toml`` on the drawn core: of 2026-12-21 for R1 to R21 and M1 to M3, and in ``.ci/run``
of 2026-12-22 for R22 onwards, before the driver and the bias were drawn. The README lists the figures of the
later run with all three blocks drawn, in which every row named below still holds.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The odd-loop figure failed a stable design whose loop phase never crosses zero: a lossy coil shorting
       the drain at 0.1 GHz gave L near -0.9 at 180 degrees, and taking the largest abs(L) over the band read
       worse than the fault with Riso removed.
     - blocks
     - A crossing is a sign change of Im L with Re L above 0, swept from 0.08 to 12 GHz at 1000 points a
       decade. With no crossing the figure is abs(L) at the closest approach to 0 degrees, printed with the
       crossing count.
     - ``tests/test_measure.py`` (one crossing, none, two in both orders, crossings at 180 degrees, out of
       band, garbled input); odd_loop at tt with and without Riso, below.
   * - R2
     - The drain plane cannot be cut between a cell and Riso once the core is extracted.
     - blocks
     - Planes at the core's pins G1 and D1; on the drain side the core includes Riso, for the schematic and
       the layout alike. pa_top is split into pa_frame and pa_core so benches reach those pins unchanged.
     - ``benches/odd_loop.sp`` probes only the pins of pa_core.
   * - R3
     - large_signal may not bracket 8.0 dBm, so efficiency, supply power and HD3 would be extrapolated.
     - blocks
     - Transients at the 8 dBm drive and 1 dB below and above it; interpolation refuses an unbracketed point.
     - ``test_interpolation_needs_a_bracket``; large_signal at every corner.
   * - R4
     - P1dB is missed when the transistors compress less than expected at the chosen drive.
     - blocks
     - The drive steps up 1 dB at a time, at most three more, until 1 dB of compression is bracketed; the gain
       reference is a low-drive transient of the same bench. R15 replaced the steps.
     - ``test_compression_that_needs_more_steps``; large_signal.
   * - R5
     - The odd mode is never excited under drive, because the transients are symmetric and noiseless.
     - blocks
     - An antiphase current kick at D1 and D2 after settling at the 8 dBm drive; the decay of V(D1) - V(D2)
       ten periods later is printed as odd_decay. odd_loop also runs at code 31.
     - ``test_decay_of_a_damped_ring``; the goal odd_decay of at most 0.1 in ``signoff/pa.toml``.
   * - R6
     - Every deck would judge the untrimmed part.
     - margin
     - large_signal trims itself with the product procedure at 27 C and prints the code; the untrimmed
       current is held within 10 % by design.
     - large_signal prints trim_code; iq_untrimmed at every corner.
   * - R7
     - Quantisation and a VDDPA divider break the Iq budget.
     - blocks
     - VCAS comes from VDDD and nothing but the two cells draws from VDDPA; the untrimmed current within 10 %
       keeps the residual at most 1.4 %.
     - iq_trim at every corner; ``tests/test_trim.py`` at I16 of 4.4, 6.0 and 9.9 mA.
   * - R8
     - The trim accepted bad readings: a missing IREF clamped to code 31 and was reported as trimmed.
     - margin
     - The procedure refuses a reading that is missing, not finite, or outside 4.36 to 10.0 mA.
     - ``tests/test_trim.py`` (missing, zero, NaN, infinite, out of window).
   * - R9
     - A plain diode mirror drifts 4 to 7 % over temperature against the cascode cell.
     - blocks
     - The mirror's output device is a scaled replica of the whole cell at the same VCAS.
     - iq_trim at -20, 27 and 85 C at every corner.
   * - R10
     - 0.8 dB output loss cannot be met when the match does the transformation.
     - blocks
     - The combiner arms step about 300 ohm to OUTC near 70 ohm with drain-side capacitors that absorb the
       cells; the match steps 50 to 70 ohm and feeds DC.
     - large_signal prints output_loss_db (stretch row output_loss).
   * - R11
     - Headroom at 3.0 V was counted without the coil DC drop and the capacitor corner.
     - blocks
     - Load line 270 to 320 ohm, knee about 1.0 V with VCAS at VDDD, coil drop counted.
     - drive at ss_hot must show at least 9 dBm saturated output.
   * - R12
     - VCAS at 2/3 of VDDPA does not set the thin drain where planned, because of body effect.
     - minor
     - VCAS from VDDD; thin drain 0.5 to 1.1 V.
     - Operating-point table of pa_cell in the README.
   * - R13
     - The startup bench was left out of the CPU budget.
     - minor
     - No RF in startup and a step set by the bias time constants.
     - startup; CI wall time in the README.
   * - R14
     - The driver budget lines disagreed (6 mA against 11.7 mW).
     - minor
     - 6.5 mA (11.7 mW) in both.
     - supply_power at tt.
   * - E1
     - The specification rows are never planned on the extracted core: the models configuration judges the
       schematic, and a drawn core with only DRC, LVS and a short bench could be released with P1dB below
       8 dBm after wiring parasitics.
     - blocks
     - The kind-analog configuration of the drawn core runs every transistor row at its corners on pa_top
       with the extracted pa_core, and the CPU budget carries that second pass.
     - ``signoff/pa.toml`` lists pa_core with its layout and simulates its extraction in every row, at every
       corner and in every mismatch run. ``signoff/pa_core.toml`` holds DRC, LVS and odd_loop_gain_core on the
       same extraction. The full run of both took 2 min 34 s of wall time and 12.3 CPU minutes on 8 cores.
   * - R15
     - The four corners missed the worst case for efficiency and compression: at ff, 3.6 V, 1.98 V and 85 C
       large_signal found no P1dB within three 1 dB steps, and efficiency at 8 dBm read 20.9 %.
     - blocks
     - ff_hot is a locked corner. After the three plan points the ladder steps the drive 2 dB at a time on the
       side where 1 dB of compression lies, then runs one point halfway, so P1dB is interpolated over at most
       1 dB of drive; at most six more transients, never extrapolated.
     - ``tests/test_large_signal.py`` (1 dB points 4.3, 6.0 and 9.6 dB of drive above the 8 dBm drive; 11.5 dB
       must fail); the full run: P1dB 12.88 dBm and efficiency 21.33 % at ff_hot.
   * - R16
     - The trim law failed at ff: the replica cascode sat in triode, one code step was 2.18 % of I16, and a
       9.8 mA reading was accepted and left at 6.38 mA.
     - blocks
     - The replica drain is held 0.4 to 0.5 V under VDDD by a common-gate pfet whose gate follows VDDD, the
       replica cascode runs at half the cells' density to match their drain-induced barrier lowering, and the
       replica pair carries no diffusion squares, as the drawn cells' extraction carries none. The law is
       I(code) = I16 (23.7 + code) / 39.7 over all 32 codes, and the window (4.093 to 10.654 mA) is exactly the
       readings that code 31 or code 0 brings within 6 %.
     - The bench dac_law at every corner (goal: at most 1.0 % departure, 0.64 % in the full run);
       iq_trimmed_mismatch at tt and ff_cold; ``tests/test_trim.py`` at both ends of the window and just
       outside each.
   * - R17
     - The odd-loop figure and the choice of Riso rested on the reference impedance: at tt the only crossing
       was a resistor's mismatch to 450 ohm at 0.24 GHz.
     - margin
     - The reference is fixed once (below). odd_loop prints odd_margin_deg, the phase margin of
       Z_network / Z_core where their magnitudes meet, which takes no reference, and Riso is chosen by that
       damping (doc/attempts.rst).
     - ``tests/test_measure.py`` and ``tests/test_post.py`` (known answers, both orders, negative resistance,
       no crossing, garbled input); goal odd_margin of at least 45 degrees (55.9 in the full run); the fault
       riso_removed.
   * - R18
     - The coils are ideal apart from their loss; a kit spiral of their size resonates near 3.5 GHz.
     - margin
     - The specification's coil stays the coil of the rows. The combiner arms came down from 16.3 to 13.2 nH
       when they were re-centred on the drawn core. The rows with each coil given a kit spiral's capacitance
       were run once and recorded.
     - ``make coil-study`` (``studies/coil_capacitance.py``), recorded in doc/corners.rst; the README states
       the assumption and its limit.
   * - R19
     - Device stress was never printed, and the drain peak at ff_cold neared 8 V.
     - minor
     - drive prints the peak cascode Vds and Vdg and the peak thin-device Vds and Vgs at 0 dBm drive.
     - Goals in ``signoff/pa.toml``: 10.5 V for the nfet_g5v0d10v5 and 1.95 V for the nfet_01v8, from the
       kit's device details; 6.25 V, 5.53 V, 1.48 V and 1.31 V at worst in the full run.
   * - R20
     - A figure in this table was not the run's (the gate plane read 0.127 at tt, not 0.057).
     - minor
     - Every figure in a document is copied from the run it names.
     - The README and this record against ``build/signoff/pa/spec/values.csv`` of the full run.
   * - R21
     - Stability rested on an ideal ground and ideal supplies. With 0.2 nH between the macro's one VSS and the
       board ground, where the RF source and load return, K fell to -0.07 near 2.5 GHz at tt (-0.05 at
       ff_cold) and S11 to -1.2 dB. With the cells and their output network on a ground pin of their own
       (0.2 nH each) and 1 nH on each supply, K fell to -0.9 to -1.8 near 5 GHz. Into 50 ohm nothing
       oscillated in a 100 ns transient, so the margin was gone, not the function.
     - blocks
     - The datasheet (doc/datasheet.rst, Package) states the package: 1 nH and 50 mohm on each supply and signal pin, 0.2 nH and 10 mohm
       on each ground pin. The cells, their bias and the output network return on VSSPA, and the driver and
       splitter on VSS. A 6.7 ohm, 20 pF snubber across VDDPA (pa_match) damps its decoupling against the
       wires, and a 48 ohm, 10.9 pF damper from VDDD to VSSPA (pa_bias) takes the bounce of VSSPA out of the
       driver. The attempts that did not hold are in doc/attempts.rst.
     - The bench sparam_package and the goal k_factor_package (K above 1 at every corner), with gain_package
       (at least 10 dB). ``signoff sim signoff/pa.toml sparam_package --corner
       tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_cold_plow -j 3`` read least K 1.87 (ss_cold) and gain 22.09 to
       25.26 dB. The same bench with ``--at`` holds K above 1.5 over the ranges that the datasheet gives.
   * - M1
     - Found while building the envelope model, before the fault was run. The first
       large_signal with the model refused every run whose transistors compressed 1 dB or more at the model's
       8 dBm drive. A part whose P1dB really lies below 8 dBm, with the model agreeing, would then end as a
       failed bench and not as an unmet figure, so a planted fault that lowers P1dB could not be caught.
     - blocks
     - The run is refused only when the model puts P1dB at or above 8 dBm and the transistors compress 1 dB
       at its 8 dBm drive. Otherwise P1dB is bracketed on transistors and printed.
     - ``tests/test_large_signal.py`` (P1dB below 8 dBm on both, model not confirmed); the fault
       combiner_arm_decimal.
   * - M2
     - The driver's table is taken with the core's drains on VDDPA, not on the combiner, so the gate voltage
       differs from the whole PA's where the cascode leaves saturation.
     - minor
     - None needed. At tt and -10.5 dBm drive, near P1dB, the gate voltage differs by 0.11 dB and 3.8
       degrees between the two terminations, and the model's output at its P1dB drive is within
       0.24 dB of the transistors at every corner (ff_hot, in the large_signal runs of
       ``make datasheet``).
     - ``signoff sim studies/model_cut.toml front_termination --corner tt``; model_agreement at tt and the
       same figure at every corner in the full run.
   * - M3
     - Where the gain falls slowly with drive, a small error in the model's output moves its 1 dB point
       much further: at ss_cold_plow the model's output at its P1dB drive is 0.24 dB above the transistors,
       and its P1dB 0.94 dB above theirs.
     - minor
     - The P1dB rows take the transistors' figure, bracketed from the model's P1dB drive. The model's P1dB is
       printed beside it as a stretch row, and the datasheet states the difference.
     - model_p1db and p1db in the full run.
   * - R22
     - Stability held only inside one narrow package. At ss_hot a chip-scale package (0.1 nH supplies, 0.05 nH
       grounds) gave K 0.20 at 2.32 GHz, 0.5 nH on VDDD with both grounds at 0.3 nH gave 0.87, and the gain
       peaked near 2.9 GHz, above the carrier.
     - blocks a real part
     - VSS and VSSPA are joined on the die by a 0.3 ohm metal-4 strap, the VDDPA decoupling is 80 pF in series
       with 4.0 ohm, and the VDDD damper is gone. The combiner's L-section arms keep the gain peak within
       0.3 dB of the carrier's gain. The driver keeps no RF decoupling, because each form tried halved the
       window (doc/attempts.rst).
     - sparam_package prints K for the stated package, a chip-scale package and the edges of the 0.2 and
       0.3 nH windows, each a goal at every corner; gain_peak (at most 1 dB over the carrier's gain) on sparam;
       ``make package-sweep``.
   * - R23
     - The merged extraction was not the extraction at AC: one device of 64 fingers carried 64 times the body
       resistance, and die-level K read up to 0.37 high.
     - margin
     - layout/merge_fingers.py writes each finger array as one finger repeated by m, which keeps the body
       network of every finger.
     - ``make merge-check`` (doc/corners.rst) at every corner, and tests/test_merge_fingers.py.
   * - R25
     - The trim window accepted 4.10 mA, which ends about 7.4 % low at -20 or 85 C.
     - minor
     - The window is the range that code 31 or 0 brings within 3.4 % of the target at 27 C, leaving 1.6 % for
       the held code's drift and 1.0 % for the law: 4.2066 to 10.3924 mA for 6 mA. It follows the target.
     - tests/test_trim.py at both edges and just outside, for 6 and 4 mA, and the 4.10 mA case.
   * - R26
     - The crossings left sf and fs at the supply ends out. sf at 3.6 V, 1.98 V and 85 C gave less efficiency
       than any sign-off corner.
     - margin
     - sf and fs at both supply ends and both temperatures are crossings. The least efficiency among them
       (sf_hot_high, sf at 3.6 V, 1.98 V and 85 C) is a corner of signoff/pa.toml.
     - ``make crossings`` (doc/corners.rst); every row at sf_hot_high in the full run.
   * - R27
     - The coil limit named no bound, so an integrator could not choose a coil.
     - minor
     - Each coil is given the capacitance that resonates it at a multiple of the carrier, and every row is run
       at tt, ss_cold_plow and ff_hot. The least multiple at which every row holds is the coil requirement.
     - ``make coil-study`` (doc/corners.rst and the datasheet, Coils).
   * - R29
     - The load-line formula left out the arm coil's resistance, so moving the 8 dBm load line alone cannot
       meet both the 9 dBm and the 22 % targets.
     - margin
     - A second lever is tried and recorded. Less network loss with a higher load line, from L-section arms on
       the drain's own capacitance, met both targets at every sign-off corner. The match's own repair, as the
       load-line selector, comes with the second match. The drain_load bench prints the load line as
       abs(Z)^2 / Re Z of the arm with its coil's resistance, with the loss of arms and match, in both modes
       at every corner.
     - doc/attempts.rst, drain efficiency; p1db and drain_efficiency in the full run; drain_load in both
       configurations (README, 5 dBm mode).
   * - R24
     - The documents' load line was not the circuit's, and the match was a bias tee.
     - minor
     - The drain_load bench prints the drain load, Z_OUTC and the loss of arms and match for each mode at every
       corner, and the documents carry its figures: 428 to 444 ohm at the pads in the 8 dBm mode, 682 to 706
       ohm in the 5 dBm mode, whose match is an L-section (feed coil and series coil) that selects the load
       line.
     - drain_load in ``signoff run signoff/pa.toml`` and ``signoff/pa_5dbm.toml``; tests/test_drain_load.py.
   * - R28
     - The 5 dBm mode's efficiency was a hand figure.
     - blocks the mode
     - A recorded transient sweep over the load line and the quiescent current at tt, ss_hot, ss_cold_plow,
       ff_hot and sf_hot_high, at the pads and in the integration environment, chose the point. The sweep
       favoured 1.5 mA and 850 ohm, where K falls below 1 at the carrier, so the built point is 3.5 mA and
       700 ohm, with drain efficiency 19.39 % at least (ff_hot) and 21.67 % at tt against the 18 % target.
     - ``make mode-sweep`` (doc/mode_sweep.rst, doc/corners.rst); drain_efficiency and
       drain_efficiency_target in ``signoff run signoff/pa_5dbm.toml``.
   * - R30
     - A 3 to 4 mA target was mostly out of the DAC's reach.
     - blocks the trim
     - IREF is scaled with the mode's target, 58.3 uA for 3.5 mA, so code 16 sits on the target and the
       window is computed for it (2.4539 to 6.0622 mA). The datasheet states the mode's IREF.
     - tests/test_trim.py (each mode's window edges, an unknown mode); iq_trimmed and iq_trimmed_mismatch in
       ``signoff/pa_5dbm.toml`` (3.25 % worst, tt sample 3).
   * - R41
     - The 5 dBm point at 950 ohm fails in the package.
     - blocks the mode as planned
     - The sweep ran from 600 to 900 ohm and judged P1dB in the package. At 3.5 mA P1dB in the package falls
       under 6 dBm above 700 ohm (5.96 dBm at 750 ohm, ss_hot); at 1.5 mA it does above 850 ohm (5.65 dBm at
       900 ohm, ss_cold_plow). The built network loses 0.94 to 0.96 dB at the pads and 1.09 to 1.12 dB
       behind the lead, inside the 1.0 and 1.55 dB lines.
     - doc/mode_sweep.rst; p1db_package and network_loss_package in ``signoff/pa_5dbm.toml``.
   * - R42
     - The 28 mW supply line needs less quiescent current than the DAC reaches.
     - margin
     - IREF is scaled from the start of the sweep. At 3.5 mA and 700 ohm the VDDPA current at 5 dBm at tt is
       4.43 mA against 5.5 mA (mode sweep), and the supply power 23.97 mW (full run).
     - doc/mode_sweep.rst; supply_power in ``signoff/pa_5dbm.toml``.
   * - R43
     - The mode's sweep omitted the corner that bounds P1dB in the package.
     - margin
     - ss_hot is a sweep corner and an integration corner of the mode. It bounds P1dB in the package at the
       built point (6.41 dBm).
     - doc/mode_sweep.rst; p1db_package at ss_hot in ``signoff/pa_5dbm.toml``.
   * - R31
     - K over a full package grid cannot hold: the output current returns through the ground wires while the
       RF ports return on the board.
     - blocks the plan's K line
     - The window of ground inductance is found by a sweep and stated: 0.3 nH a ground pin at the sign-off
       corners and 0.2 nH with the crossings. VSS and VSSPA in one pin hold only to 0.1 nH, which the
       datasheet states.
     - ``make package-sweep``; the window's edges in CI.
   * - R32
     - A full package grid and more corners would overrun CI.
     - blocks CI's aim
     - The grid runs outside CI as ``make package-sweep``. CI runs the stated package, the chip-scale package
       and the edges of the window at 0.2 and 0.3 nH in one deck a corner.
     - CI wall time in the README.
   * - R36
     - The main figure's margin was spent in the stated package: with the RF leads, supply and ground wires
       the whole PA gave 8.46 dBm of P1dB at ss_hot against 9.37 dBm at the pads.
     - margin
     - The benches run the whole PA in the integration environment (``spice/pa_package.spice`` on every pin,
       coils at their least self-resonance), and large_signal runs a transistor ladder there from the
       die-level model's drives. The DC block is 7 pF (-j9.3 ohm) in place of 18 pF, which takes back part of
       the output lead. Holding the feed coil's cold end on die was tried and cost P1dB (doc/attempts.rst).
     - Project rows p1db_package (at least 8 dBm) and drain_efficiency_package (at least 20 %), each with a
       goal, at tt, ss_hot, ss_cold_plow and sf_hot_high in the full run; ``make integration`` at every corner
       and crossing (doc/corners.rst).
   * - R37
     - A second mode would overrun CI: 16 min 10 s with one mode on a slower machine, most of it large_signal
       and the combiner fault's rerun of p1db at seven corners.
     - blocks CI's aim
     - The combiner fault is caught by odd_loop_gain, an AC bench. Transients settle 20 ns in place of 40 ns,
       as ``make settling`` shows. The configurations run side by side.
     - CI wall time and each bench's CPU time a corner in the README; ``make settling`` (doc/corners.rst).
   * - R38
     - The pending list said nothing was open while the second output match was not built.
     - minor
     - signoff/pending listed the second output match for 5 dBm under a key with no colon until it was built
       with signoff/pa_5dbm.toml; the list is now empty.
     - signoff/pending as ``.ci/run`` prints it.
   * - R39
     - The odd-mode figure has a narrow window in Riso: 20 % high read 0.527 at ss_hot.
     - margin
     - None for the rows, because the kit's corners and the mismatch run stay inside the window. The run is
       repeated when the arms or the core change.
     - ``make riso-spread`` (doc/corners.rst): at 0.8 times Riso 0.516 at ss_cold_plow, at 1.2 times 0.531 at
       ss_hot, both over 0.5, with the kept network.
   * - R40
     - The coil requirement let an integrator buy coils that fail the main figure, because the study gave each
       coil its design inductance with a capacitor across it, which reads 19 % more inductance at the carrier.
     - blocks a real part
     - A coil is stated by its inductance and Q at 2.45 GHz and its least self-resonance. ``benches/coils.py``
       holds each coil at its L and Q at the carrier while its self-capacitance resonates it at the multiple,
       and both the coil study and the integration environment use it.
     - tests/test_coils.py; ``make coil-study`` (doc/corners.rst and the datasheet, Coils).
   * - R44
     - Two modes and integration rows would overrun CI if the integration rows built a model of their own.
     - blocks CI's aim
     - The integration figures are a transistor ladder inside large_signal that starts from the die-level
       model's drives, five to eight transients a corner.
     - package_transients in the full run; CI time in the README.
   * - R33
     - With EN low the level-shift leg (RTOP, MSET, MSETSINK) would still draw 9.5 uA from VDDD while IREF is
       driven, against 1 uA at tt.
     - blocks the mode
     - Every branch from VDDD opens on EN: MTOP above RTOP, MDACEN in the DAC's common line (MDACUP holds the
       mirror off), and the driver's foot switch MFOOT (MPU holds its gate and output at VDDD). VB is pulled to
       VSSPA by MVBOFF.
     - off_current_typical and off_current at every corner of both configurations (enable bench): 0.040 uA at
       tt and 0.408 uA at most (ff_hot, VDDD) in the full runs; the fault enable_vb_pulldown_open, caught by
       off_current_typical.
   * - R34
     - Opening the reference diode while IREF is driven lets the IREF line rise to the source's compliance,
       turns MSETSINK fully on and overshoots the cells to 1.25 times their current on turn-on.
     - blocks the mode
     - The reference diode is never opened. IREF flows to VSSPA with EN low and the datasheet states it
       (off_iref). A host that stops IREF starts again from a grounded line.
     - turnon and turnon_peak in the enable bench, on copy a (IREF driven throughout) and copy b (IREF started
       with EN from a grounded line), at every corner of both configurations: at most 0.97 us (5 dBm mode,
       ss_cold_plow, copy b) and a peak of 1.002 times settled; off_iref 101.1 uA at tt.
   * - R35
     - RF reaches the thin gates before VB does: with the driver on first, 0 dBm at RFIN pulls VB to -0.20 V
       through the splitter's DC block and puts -2.37 V between thin gate and drain.
     - margin (rating)
     - DON, the driver's enable, rises only when MVBSENSE (a small copy of the thin device on VB) conducts,
       and MHOLD keeps it up until EN falls. EN falling turns the driver off through MENPU before MVBOFF has
       taken VB down. MBOOST charges VB until DON rises, so the sequence costs little time.
     - thin_vgs_edges, thin_vgd_edges, cascode_vds_edges and cascode_vdg_edges in the enable bench, through
       both EN edges with 0 dBm at RFIN, at every corner of both configurations: thin Vgd 1.74 V at most
       (sf_hot_high) against 1.95 V.
   * - R45
     - 5 dBm mode at ss, 85 C, 3.6 V and 1.62 V: die-level K 0.81, from 58 fF between cascode drain and mid
       stripes.
     - blocks the mode
     - Stripes on each finger's via half, 26 fF.
     - k_factor at ss_hot_pahigh.
   * - R46
     - IREF driven before VDDD rises to the source's compliance. Low trim codes leave the stability sign-off.
     - margin
     - Stated: compliance at most VDDD, picked code whenever EN is high.
     - The datasheet's pin table and Trim procedure.
   * - R47
     - Isolation with EN low is read 1.0 to 1.1 us after EN falls, while the cells' mid nodes still rise, and
       reads as a settled off state.
     - minor
     - Stated where the figure is given.
     - isolation in the enable bench.

Reference impedance of the odd-mode figure
------------------------------------------

The wave loop gain is taken against the port impedances that the networks are designed to: 150 ohm at the
gates (the splitter's ports) and 450 ohm at the drains (the combiner's ports, the cells' load line). They are
the only values that the design sets before any data is seen, and the specification's method states the figure
against them, so they are fixed in ``benches/odd_loop.py`` and nowhere else. Any fixed reference still leaves
the figure reading a mismatch away from the carrier (at tt the first cut read 0.22 at 250 ohm and 0.55 at
900 ohm from the same data), so the figure does not choose Riso. The damping of the odd mode is read from
odd_margin_deg, the phase margin of Z_network / Z_core where their magnitudes meet, which takes no reference.

Odd-mode loop with Riso removed
-------------------------------

The planted fault ``tests/faults/riso_removed.patch`` takes Riso out of the core's schematic and its layout. In
the full run the faults check reran odd_loop_gain on that copy, which read 0.981 to 0.990 at the six corners
against the specification's 0.5, where the design reads 0.369 to 0.434.

Changes made in the first cut
-----------------------------

The first cut departs from the reviewed plan in the points below. None of them has been through a review yet.

- The drain load line is 450 ohm per cell in place of 300 ohm, so efficiency at 8 dBm meets its design target
  more nearly. The combiner arms step 450 to 140 ohm (251 ohm arms), and OUTC stays at 70 ohm.
- Riso is 493 ohm, not twice the drain port, because the cell's 194 fF lies on the core side of the D1 plane.
- The driver inverter uses nfet_01v8_lvt and pfet_01v8_lvt, because regular-Vt devices leave it in weak
  inversion at ss, -20 C and 1.62 V.
- The thin device is 240 um and the cascode 480 um, both in 64 fingers; the replica is two fingers of each.
- Each cell decouples VB with 7.5 pF, so its 150 ohm gate-feed resistor is the gate's RF termination.
- The replica's drain sits 0.18 to 0.29 V above VB through a 20 kohm level shift, so its cascode leaves triode.
- pa_top is split into pa_frame and pa_core, so benches reach the core's pins without an ideal element in the
  product.

Changes made in the corners and core work
-----------------------------------------

These departures from the reviewed plan have not been through a review yet.

- The combiner arms are 203 ohm quarter-wave sections whose drain end is the drawn core's own capacitance
  (320 fF with its wiring), so OUTC sits at 46 ohm and the match only feeds DC and blocks it. The plan had the
  arms step to about 70 ohm and the match step 50 to 70 ohm.
- Riso is about 395 ohm (L 1.2 um), chosen by the odd mode's damping.
- The bias replica's drain is referenced to VDDD through a common-gate pfet, and the trim law is
  I16 (23.7 + code) / 39.7 with its window taken from the law and the 6 % limit.
- The drawn core is simulated from Magic's extraction with each finger array merged into one device.

Changes made for the package
----------------------------

These departures from the reviewed plan have not been through a review yet.

- pa_top has a second ground pin, VSSPA, as its last pin. It returns the cells, their bias and the output
  network, and VSS returns the driver and the splitter. A metal-4 strap of about 0.3 ohm joins them on the die.
- The VDDPA decoupling in pa_match is one 80 pF MIM in series with 4.0 ohm. The driver's VDDD has no RF
  decoupling, and pa_bias has no VDDD damper.
- The combiner's arms are L sections of 11.0 nH on the drawn drain's own capacitance, with no capacitor at
  OUTC. With the match's feed coil (8.28 nH) and, since the integration work, a 7 pF DC block, the drain_load
  bench reads 428 to 444 ohm at the drains at the pads, in place of the design figure of about 480 ohm.
- Each finger array of the extraction is merged into one finger repeated by m.

Changes made for the integration environment
--------------------------------------------

These departures from the reviewed plan have not been through a review yet.

- The match's DC block is 7 pF in place of 18 pF. It takes back part of the package's output lead, which moves
  the load line at the pads down and in the package up less than before.
- The feed coil's cold end stays on the VDDPA pin's damped decoupling. The plan's second lever, holding it on
  die, cost P1dB.

Changes made for the 5 dBm mode
-------------------------------

- pa_match_5dbm (7.27 nH feed coil, 1.63 nH series coil, the 7 pF DC block and the same VDDPA decoupling)
  replaces pa_match. ``signoff/pa_5dbm.toml`` binds pa_back to ``spice/pa_back_5dbm.spice`` and includes
  ``spice/mode_5dbm.spice`` (IREF 58.3 uA), so the benches are shared.
- The mode idles at 3.5 mA. The sweep's most efficient points, at 1.5 to 2.5 mA, had die-level K under 1 at the
  carrier on the core with full-length cascode stripes.
- large_signal, iq_trim, the trim procedure, the characteristics table and the plots take the mode's target.
- gain_peak is a row of the mode, which catches its planted fault (the feed coil at a tenth).

Changes made when the driver and the bias were drawn
----------------------------------------------------

These departures from the reviewed plan have not been through a review yet.

- The driver's input DC block is 1.5 pF (a 27 um MIM) in place of 6 pF, with its bottom plate on RFIN. At 6 pF
  its bottom plate put 48 fF between RFIN and the die's ground and took least K at the 0.3 nH edge of the
  ground window under 1 (doc/failures.rst). Small-signal gain fell by about 1.2 dB.
- pa_bias takes VDDD through RFEED, a 75 ohm poly resistor, and every device of the block sits on the node
  behind it (vddb). Its wells and wiring (140 fF) would otherwise load the VDDD wire's resonance near 5 GHz.
- The estimated wire loads inside the driver and the bias are gone; each drawn block carries its extraction in
  every configuration, and spice/blocks.spice gives every leaf as built to a configuration that does not list
  it, so pa_core, pa_driver and pa_bias are judged on each other's extractions.
