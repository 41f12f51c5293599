Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in.

Cell compressed early with the first thin device
------------------------------------------------

- Seen: with the thin device at W = 80 um (37 uA/um at 3 mA), core, combiner and match gave an output P1dB of
  about 6.4 dBm at tt against the 9 dBm design target.
- Cause: the thin device's own fundamental gm already fell 0.9 dB at 0.25 V of gate swing with a fixed drain,
  so the cascode was not the limit. At that current density the device leaves square-law early.
- Fix: both devices doubled (thin W = 160 um, cascode W = 480 um, 64 fingers each), 19 uA/um at 3 mA. W = 120
  and 140 um gave 8.2 to 9.6 dBm and were not enough.

Efficiency short at a 300 ohm load line
---------------------------------------

- Seen: at 300 ohm per cell, 8 dBm output took 8.65 mA from VDDPA, a drain efficiency of 22.1 % at tt against
  the 24 % design target (the specification's limit is 20 %).
- Cause: at 300 ohm, 8 dBm sits well below saturation, so the cells run close to class A.
- Fix: the load line moved to 450 ohm per cell (Riso 900 ohm, combiner arms 450 to 140 ohm). The network loss
  rose from 0.88 to 1.19 dB, and the efficiency at 8 dBm rose to 24.2 %.

Bias current doubled when the cell grew
---------------------------------------

- Seen: the whole PA drew 11.9 mA from VDDPA at code 16 at tt, and the trim procedure refused the reading.
- Cause: the bias replica had been sized as one finger of a 32-finger cell, and the cell had grown to 64 fingers.
- Fix: the replica is two fingers of each device, which keeps 1:32 per cell.

Driver in subthreshold at ss_cold
---------------------------------

- Seen: at ss, -20 C and 1.62 V the self-biased inverter drew 0.22 mA, the small-signal gain fell to 11.4 dB, and
  the gain expanded by 4 dB with drive, so P1dB could not be bracketed.
- Cause: with regular-Vt devices the two thresholds add up to about the supply at that corner, so the inverter
  sits in weak inversion at its trip point. Its current spread 29 times from ss_cold to ff_cold.
- Fix: nfet_01v8_lvt and pfet_01v8_lvt (L 0.35 um). The spread of the trip current fell to about 6 times and the
  gain now lies within 21.6 to 24.4 dB over the corners.

Cells compressed early at ss_hot
--------------------------------

- Seen: with the low-Vt driver the cells lost 1 dB of gain by 8 dBm output at ss_hot, and P1dB fell to 5.9 dBm.
- Cause: VCAS at 1.62 V leaves the thin drain at 0.55 V, and under drive it sagged to 0.30 V at the current peaks,
  so the thin device entered triode. The thin device alone, with a fixed drain, compressed only 0.5 dB at 0.3 V
  of gate swing.
- Fix: the thin device widened to 240 um, which lowers its saturation voltage at the peaks.

Wider cascode detuned the combiner
----------------------------------

- Seen: a 720 um cascode gave 2.1 dBm of P1dB at ss_hot.
- Cause: the cell's drain capacitance grew past the 259 fF that each combiner arm can absorb at 450 ohm.
- Fix: taken back to 480 um.

Odd-mode loop gain over the limit at ss_hot
-------------------------------------------

- Seen: 0.504 at ss_hot with Riso at 900 ohm.
- Cause: at the D1 plane the core side holds the cell's drain capacitance beside Riso/2, so the plane is not
  matched in the odd mode at 2.45 GHz.
- Fix: Riso at 493 ohm, which gave the least worst case over the four corners (0.344).

Replica cascode in triode at ff_cold
------------------------------------

- Seen: 7.04 mA at code 16 at ff_cold and 5.5 % trimmed error.
- Cause: the replica's cascode drain was VB, below the cells' thin drain at VCAS of 1.98 V, so the replica's thin
  device worked at a lower drain voltage than the cells'.
- Fix: a 20 kohm level shift between the replica drain and VB, fed by a small diode sink at VB.

Replica thin drain below the cells'
-----------------------------------

- Seen: with a common-gate level shift and the 15 um replica cascode, the replica's thin drain sat 34 to 60 mV
  below the cells' thin drain.
- Cause: the cells' cascodes sit at VDDPA and the replica's at 1.3 to 1.6 V, so drain-induced barrier lowering
  raises the cells' source node more.
- Fix: the replica cascode doubled to 30 um, which halves its current density and brings its source up to the
  cells' within 12 mV at every corner.

No fixed level shift for the replica drain
------------------------------------------

- Seen: a resistive shift from VB had no value that kept the pfet output mirror saturated at ss_cold and 1.62 V
  (shift at most about 0.53 V) and the replica cascode saturated at ff_hot (shift at least about 0.55 V).
- Cause: the headroom that matters is taken from VDDD, so the shift must follow VDDD, not VB.
- Fix: the replica drain is held 0.4 to 0.5 V under VDDD by a common-gate pfet whose gate comes from a matched
  pfet diode under a 50 kohm resistor to VDDD.

Untrimmed current too high once the shift left the replica
----------------------------------------------------------

- Seen: I16 rose to about 7.0 mA at tt.
- Cause: the shift current had been taken from the replica's own current, and the output mirror had been sized
  18/16 to make up for it.
- Fix: the output pfet made equal to the input pfet (160/1 um).

Drawn core detuned the combiner
-------------------------------

- Seen: with the extracted core in place of its schematic, the output at 0 dBm drive fell from 13.85 to
  13.45 dBm at tt, least K from 11.4 to 4.9 and the odd-mode loop gain rose from 0.28 to 0.33.
- Cause: the drawn core adds 95.5 fF at each drain (57.9 fF of it to the cascode source inside the finger
  array) and 35.3 fF at each gate, more than the 34 fF drain-end and gate-end MIMs could give back.
- Fix: both MIMs taken out, and the combiner arms re-centred as 203 ohm quarter-wave sections whose drain end is
  the core's own 320 fF (13.2 nH, 13.55 ohm, 310 fF MIM at OUTC). The arms now take 450 ohm to 92 ohm, OUTC sits
  at 46 ohm, and the match only feeds DC: its coil is tuned by a 300 fF MIM and a 5.6 pF DC block.

Odd-mode margin read at the band edge
-------------------------------------

- Seen: after the combiner retune, the least distance of the phase of Z_network / Z_core from 180 degrees read
  12.6 degrees at 9.98 GHz.
- Cause: there the network side is the bare arm coil and the core side its capacitance, so both phases are near
  90 degrees, but the coil's impedance is 16 times the core's and no loop can close.
- Fix: the margin is taken where the two magnitudes meet, the phase margin of the impedance ratio, and is signed
  by the resistance of the pair there.

Extracted transients fifty times slower
---------------------------------------

- Seen: each large_signal transient took about 2 CPU minutes on the extracted core, against a few seconds on
  the schematic.
- Cause: Magic's extraction gives every finger as its own transistor, so the two cells became 256 BSIM4
  instances.
- Fix: ``layout/merge_fingers.py`` merges the fingers of each array into one device with nf = 64 and the summed
  areas and perimeters, and keeps every wiring capacitor. ``signoff/pa.toml`` and ``signoff/pa_core.toml``
  simulate that netlist (``extracted``), which signoff checks against the schematic.

Trim law departure on the extraction
------------------------------------

- Seen: the departure of I(code) from the trim law rose from 0.55 % on the schematic core to 1.05 % at
  ff_cold, code 0, on the extracted core.
- Cause: the schematic replica kept the symbol's diffusion squares (nrs = 0.29 / W), while the extraction of the
  drawn cells has none, so the two were degenerated differently and their current ratio moved with the code.
- Fix: nrd = nrs = 0 on the replica pair, as on the drawn devices. The departure fell to 0.27 % at ff_cold.

No stability margin with a package
----------------------------------

- Seen: through the package of the datasheet (doc/datasheet.rst, Package), with one ground pin of 0.2 nH for the whole macro, least K read
  -0.35 at ff_cold (0.88 GHz) and below 0 at all six corners. With ideal supply wires it read -0.37 at ss_hot
  (2.60 GHz).
- Cause: the output current returned through the same ground wire as the input, whose source sits on the board
  ground, so the wire fed the output back to the input. The 29 pF VDDPA decoupling also rang with the supply
  and ground wires near 0.9 GHz.
- Fix: the cells, their bias and the output network return on a ground pin of their own (VSSPA), and a
  6.7 ohm, 20 pF snubber across VDDPA in pa_match damps the ring.

Bias decoupling across two ground pins
--------------------------------------

- Seen: with the cells and the output network on VSSPA and the bias on VSS, least K read -9.65 at ss_cold
  (4.95 GHz).
- Cause: the core decouples VB and VCAS to the cells' ground, while pa_bias holds its own capacitors and wire
  loads on those nets to VSS. The bias nets then joined the two ground pins through capacitors, which rang
  with the ground wires near 5 GHz.
- Fix: pa_bias returns on VSSPA as well. The replica then also shares the cells' ground at DC.

Cells' ground bounce fed back into the driver
---------------------------------------------

- Seen: with the bias on VSSPA and the VDDPA snubber in, least K still read 0.81 at ss_hot (2.88 GHz), where
  the gain peaks.
- Cause: the gate terminations (150 ohm to VB, which is decoupled to VSSPA) carry the bounce of VSSPA into the
  splitter, and the splitter carries it into the driver's output. The driver's input and pull-down sit on VSS
  and its pull-up on VDDD, which reached the board only through its 1 nH wire, so nothing on the die damped
  that path. Decoupling VDDD to VSS at the driver left least K at 1.005 at best (doc/attempts.rst).
- Fix: a 48 ohm, 10.9 pF damper from VDDD to VSSPA in pa_bias. Least K with the package is now 1.87
  (ss_cold).

Envelope model refused a real P1dB failure
------------------------------------------

- Seen: while the model's fault was being chosen, before any fault was run. The first form of large_signal
  would have stopped with "the model is not confirmed" and printed no P1dB for any part whose P1dB lies below
  8 dBm, even with the model agreeing.
- Cause: the bench refused every run whose transistors compressed 1 dB or more at the model's 8 dBm drive,
  which is exactly what a P1dB below 8 dBm does.
- Fix: the run is refused only when the model puts P1dB at or above 8 dBm and the transistors disagree.
  Otherwise P1dB is bracketed on transistors and printed, so the row fails by its figure (1.49 dBm in the
  fault run of ``signoff run signoff/pa.toml``).

Splitter DC block at a tenth stops large_signal
-----------------------------------------------

- Seen: a trial fault with the splitter's input DC block at a tenth of its value (13.9 um squares) made
  large_signal at ss_cold_plow stop: the transistors compressed 1.07 dB at the model's 8 dBm drive, where the
  model put P1dB at 8.51 dBm (``signoff sim signoff/pa.toml large_signal drive --corner ss_cold_plow`` on a
  copy of the project with that change).
- Cause: P1dB sat within the model's error of 8 dBm, where the check is meant to stop the bench.
- Fix: none in the design. The bench stopping there is the intended behaviour, so this slip makes a fault
  that crashes and is not used. The planted model fault is the match's DC block, which lowers P1dB far below
  8 dBm and lets the row fail by its figure.

Stable in one package only
--------------------------

- Seen: with the stated package K was above 1.8, but a chip-scale package (0.1 nH supplies, 0.05 nH grounds)
  gave 0.20 at ss_hot (2.32 GHz), and 0.3 nH on both grounds with 0.1 nH supplies gave -0.67 at ss_hot
  (1.82 GHz). Over the grid of ``make package-sweep`` no ground wire of 0.05 nH or more held at every supply.
- Cause: the cells' sources sit on VSSPA and their gates are held by the splitter on VSS. With inductance on
  VSSPA and the supply decoupling to VSSPA, the source node turns capacitive above the ring of the two, and a
  capacitive source gives a negative drain resistance. With ideal supplies, VSSPA at 0.2 nH alone gave K of
  -1.7 and abs(S22) of 1.75 at ff_cold (scratch decks on the sparam_package run of 2026-12-22).
- Fix: a metal-4 strap of about 0.3 ohm joins VSS and VSSPA on the die, the VDDPA decoupling is one 80 pF
  capacitor in series with 4.0 ohm, and the VDDD damper is gone. The combiner's L-section arms (doc/attempts.rst,
  drain efficiency) keep the gain peak within 0.3 dB of the carrier's gain. The window of ground inductance
  is 0.3 nH at the sign-off corners and 0.2 nH with the crossings (``make package-sweep``).

Gain peak above the carrier
---------------------------

- Seen: at tt the die-level gain peaked at 2.85 GHz, 1.03 dB over its value at 2.45 GHz, and the drain's
  voltage gain at 3.0 GHz.
- Cause: the pi arms took the drawn drain's capacitance as their end capacitor, and the drain gives less than
  they were designed for, so the drain node resonated above the carrier with an inductive load.
- Fix: first 5 um MIMs at each drain, then the L-section arms, which are tuned to the drain as drawn. The row
  gain_peak now holds the excess to 1 dB at every corner.

Driver decoupling shrank the ground window
------------------------------------------

- Seen: a bare MIM from VDDD to VSS at the driver (5 to 20 pF) took least K below zero with the chip-scale
  package, and a damped one (40 pF with 3 ohm, or an RC filter of 5 to 20 ohm and 40 to 100 pF feeding the
  inverter) cut the ground window from 0.2 to 0.1 nH and left 0.98 to 1.08 with the stated package.
- Cause: the bare capacitor rings with the VDDD wire. Once the inverter's pull-up current closes on the die,
  it returns through the ground wires with the output current, and the shared ground impedance rises.
- Fix: none in the circuit. The driver keeps no RF decoupling, and K is shown above 1 for VDDD wires from 0.1
  to 2 nH inside the window. The attempts are in doc/attempts.rst.

Merged extraction read K high
-----------------------------

- Seen: die-level K read 2.53 on the merged extraction and 2.19 on the unmerged one at ss_hot, and 4.19
  against 3.82 at ss_cold_plow (``python3 studies/merge_check.py`` on the previous circuit, 2026-12-22).
- Cause: the kit's nfet cards set rbodymod = 1 with 50 ohm body resistors per instance, and its wrapper passes
  no body resistor through, so one device of 64 fingers carried 64 times the array's body resistance.
- Fix: layout/merge_fingers.py writes each array as one finger repeated by m (mult = m keeps the mismatch of
  the whole area). Gain, K and the odd-mode figures then agree with the unmerged extraction to the printed
  digits at every corner (doc/corners.rst).

Typical run printed no table
----------------------------

- Seen: ``make`` on a fresh clone ended with ``cat: build/signoff/pa.sim.drive+...+sparam_pa/spec/table.md:
  No such file or directory`` and exited 0.
- Cause: signoff shortens a long run folder's name, so the path that the Makefile built did not exist, and
  the target did not check the ``cat``.
- Fix: the typical run writes to ``build/typical`` by ``--out``, and a missing table fails the target.

Trim window accepted parts that fail over temperature
-----------------------------------------------------

- Seen: a reading of 4.10 mA was accepted, got code 31 and 5.649 mA (-5.85 % at 27 C), and the held code's
  drift of up to 1.61 % with the law's departure would take it to about -7.4 % at -20 or 85 C.
- Cause: the window was the range that some code brings within 6 % at 27 C, with nothing left for the drift
  or the law.
- Fix: the window is the range that code 31 or code 0 brings within 3.4 % of the target at 27 C, which leaves
  1.6 % for the drift and 1.0 % for the law: 4.2066 to 10.3924 mA for 6 mA (tests/test_trim.py).

Planted match fault no longer failed cleanly
--------------------------------------------

- Seen: with the L-section output network, the match's DC block at a tenth (17.4 um squares) and then the
  feed coil's loss at ten times (85 ohm) each left P1dB above 8 dBm at some corners and stopped large_signal
  at ss_cold_plow, where the model put P1dB just above 8 dBm and the transistors compressed 1 dB at its 8 dBm
  drive. signoff counts a stopped bench as an error, not as a caught fault. A DC block at a hundredth took the
  output under 8 dBm altogether, so the model's tables could not place the 8 dBm drive.
- Cause: the 18 pF block leaves little reactance at a tenth, and the feed coil is a shunt element whose loss
  moves P1dB by about 1.7 dB, which puts ss_cold_plow on the refusal rule's edge.
- Fix: the planted model fault is now a slipped decimal point in the second combiner arm (1.10 nH for
  11.0 nH), which took P1dB to 5.10 dBm at ss_cold_plow with every bench finishing (trial run on a copy,
  ``signoff sim signoff/pa.toml large_signal`` at the seven corners).

Package ladder did not bracket its P1dB
---------------------------------------

- Seen: the first integration run started the package's P1dB ladder at the die-level model's P1dB drive, and
  at tt and sf_hot_high three 1 dB steps down still left 1.25 and 1.53 dB of compression, so large_signal
  stopped (``build/ls_base``).
- Cause: the RFIN lead resonates part of the driver's input capacitance, so the package has 1.5 to 1.8 dB more
  small-signal gain than the pads and its compression curve lies about 3 dB lower in drive.
- Fix: the package ladder starts at the model's P1dB drive moved by the shift of the curve, found by placing
  the compression of the package's highest 8 dBm run on the model's curve (``mapped_start``, with tests of a
  curve shifted by a known drive in both directions). Every corner now brackets within two steps.

Holding the feed coil's cold end cost P1dB
------------------------------------------

- Seen: with the 80 pF MIM bare on the feed coil's cold end and the 4.0 ohm resistor moved into the supply
  path, P1dB in the package at ss_hot fell from 8.68 to 8.53 dBm and at the pads from 9.37 to 9.28 dBm.
- Cause: the cells' 9 mA drop about 35 mV in the resistor, while the VDDPA wire itself costs only 0.02 dB of
  P1dB. The package's cost lies in the RF leads (0.38 dB) and the ground wires (0.16 dB).
- Fix: the decoupling stays as it was, and the DC block takes back part of the output lead
  (doc/attempts.rst, P1dB in the integration environment).

Block transients did not follow the settling time
-------------------------------------------------

- Seen: the settling study found that the model's block transients took the deck's default stop of 40 ns of
  settling whatever large_signal's SETTLE said, so a cut would have reached the whole-PA runs only.
- Cause: front_point and back_point built their runs without a stop time.
- Fix: both take SETTLE and PERIODS from large_signal, and the phasors use the same number of periods as the
  averaging window.

Mode chosen by .if broke the kit's models
-----------------------------------------

- Seen: with each bench's top instance under ``.if (pa_mode == 5)``, every deck at every corner stopped with
  "Undefined parameter" and "Cannot compute substitute" in the kit's model files.
- Cause: with any ``.if`` in the deck ngspice evaluates every ``.param`` line of the combined SKY130 models at
  once, and some of them name parameters that the corner's files never define.
- Fix: the mode is chosen by the configuration. ``signoff/pa_5dbm.toml`` binds pa_back to
  ``spice/pa_back_5dbm.spice``, signoff drops the decks' own pa_back, and ``spice/mode_NAME.spice`` brings the
  mode's IREF through ``[spice] include``. A first form, with pa_frame in the included file, left every block
  out of the run, because signoff supplies only the blocks that the deck's own instances reach.

Sweep ladder ran out at 3.6 V and low current
---------------------------------------------

- Seen: the first mode sweep stopped at ff_hot and sf_hot_high, 600 ohm and 2.5 mA: no 1 dB of compression after
  12 runs of 1 dB, 12.3 dBm out.
- Cause: toward class B the gain rises with drive before it falls, so the 1 dB point lies some 8 dB of drive
  above the 5 dBm drive.
- Fix: the ladder takes 2 dB steps once the output passes 6 dBm and adds one run between the last two, at most
  20 runs.

Most efficient 5 dBm point is potentially unstable
--------------------------------------------------

- Seen: at the sweep's best point (850 ohm, 1.5 mA, least drain efficiency 26.9 %), die-level K was below 1 at
  2.37 to 2.45 GHz at all seven corners (-1.27 at sf_hot_high to 0.81 at ff_hot); abs(S22) read 1.011 at the carrier at tt.
- Cause: at low idle current the cells' output reflection exceeds 1 near the carrier. K rose with the current
  and, at a given current, with the load line. An S-parameter scan of the mode at the seven corners, on the
  project with pa_iref and the two coils changed, gave the least K below:

  .. list-table::
     :header-rows: 1

     * - Load line (ohm)
       - 2.0 mA
       - 2.5 mA
       - 3.0 mA
       - 3.5 mA
       - 4.0 mA
     * - 650
       - -0.56
       - 0.32
       - 0.84
       -
       -
     * - 700
       - -0.42
       - 0.46
       - 0.96
       - 1.35
       - 1.65
     * - 750
       -
       -
       - 1.07
       - 1.44
       - 1.73
     * - 850
       - -0.09
       - 0.77
       - 1.24
       -
       -

- Fix: the mode idles at 3.5 mA, the least current whose least K is above 1.3 at 700 ohm, and the load line is
  the sweep's highest at 3.5 mA with P1dB of 6 dBm in the package (700 ohm). The rows k_factor to
  k_factor_window_goal of ``signoff/pa_5dbm.toml`` hold it.

Driver foot switch cost half a decibel of gain
----------------------------------------------

- Seen: with a 240 um foot switch under the inverter's nfet the small-signal gain at tt fell from 25.66 to
  25.10 dB (sparam at tt on the schematic driver), though the output at 0 dBm drive moved only 0.03 dB.
- Cause: the switch's on-resistance, a few ohm, degenerates M1, which gives about half the inverter's gm.
- Fix: the switch is 480 um (six times M1's width), which gives 25.37 dB. A switch in the gate path instead
  would hold the inverter's output low while off, and its rise on turn-on would push VB up through the
  splitter's DC block, which the bias can drain only through MSINK's 2.4 uA.

Power-down current read from an aliased carrier
-----------------------------------------------

- Seen: the first enable bench read 3.3 uA from VDDD with EN low at tt, with the sign changing from sample to
  sample on copy b, while an operating point gave 1.4 nA.
- Cause: with EN low the carrier at RFIN still drives about 1.2 mA of ripple into VDDD through the driver's
  gate pull-up, and the table's 1 ns grid sampled it out of phase.
- Fix: 100 nF of board decoupling on each supply and a filter on each sensed current. A first filter of two
  20 ns sections added a 52 ns pole that made turn-off read 0.53 us, most of it the filter; one 5 ns section
  leaves 0.1 uA of ripple and about 0.1 us of lag.

Slow and chattering turn-on in the 5 dBm mode
---------------------------------------------

- Seen: with VB charged by the bias loop alone, turn-on took 1.40 us at tt in the 5 dBm mode (enable bench),
  and DON rose, fell and rose again within 0.2 us as the driver came on.
- Cause: the loop charges the cells' 16 pF of gate decoupling through MSHIFT at about 15 uA, so VB took
  0.7 us to reach the sense's threshold. The driver's output then fell to its bias and pulled VB down by about
  0.13 V through the splitter's DC block, which took VB back under the threshold and turned the driver off.
- Fix: MBOOSTEN and MBOOST charge VB from VDDD until DON rises, and MHOLD holds DON until EN falls. Turn-on at
  tt fell to 0.80 us in the 5 dBm mode and 0.43 us in the main mode.

Power-down fault not caught
---------------------------

- Seen: the first ``.ci/run`` with the enable bench ended SIGNOFF FAIL on ``signoff/pa_5dbm.toml``: the fault
  enable_vb_pulldown_open gave no value for off_current_typical, and signoff counts that as no catch. The run
  also took 23 min 54 s.
- Cause: with the VB pull-down open, VB stays high while EN is low, and after EN rises the bias can drain the
  excess only through MSINK, so the cells' current was still moving at the end of the run. The post refused
  the table, and with it every figure of the bench.
- Fix: an unsettled turn-on, and a turn-off that never comes, read their whole window (2.2 and 1.1 us), which
  fails the row, and the post prints every figure. The fault is then caught by off_current_typical (73.4 mA at
  tt). The enable deck runs at reltol 1e-3, which brought CI to 16 min 29 s.


Ground window closed by the drawn driver and bias
-------------------------------------------------

- Seen: with the driver and the bias drawn and extracted, least K at the edges of the ground window fell from
  1.31 to 0.45 with 0.2 nH ground wires and from 1.05 to 0.05 with 0.3 nH (the least of tt, ss_cold and
  ff_cold on the schematics, and ss_cold drawn, with both supply wires at 2 nH and the minimum near 5.1 GHz;
  sparam_package). Die-level K and K through the stated package held.
- Cause: two extracted capacitances that the schematics did not have. The bias's wells and wiring put 138 fF
  across VDDD, which the 2 nH VDDD wire resonates near 5 GHz, where the amplifier still has gain. The input DC
  block's bottom plate put 48 fF between RFIN and the die's ground, whose wire carries the output current.
  With either block drawn alone, the 0.3 nH edge read 0.40 (bias) and 0.69 (driver).
- Fix: the bias takes its supply through a 75 ohm feed (RFEED), which turns its capacitance into a damper of
  the VDDD resonance, and the DC block is 1.5 pF (27 um) in place of 6 pF, which leaves 15 fF on RFIN. The
  0.3 nH edge then reads 1.03 at ss_cold. The attempts are in doc/attempts.rst.

Magic's perimeter not read by the finger merge
----------------------------------------------

- Seen: ``layout/merge_fingers.py`` stopped on the drawn bias's extraction with an unparsed word.
- Cause: Magic writes a long perimeter with a scale suffix (ps=1.74298k), here the VSS diffusion of the DAC's
  48 dummy units, and the merge read each value with Python's float.
- Fix: the merge reads SPICE numbers with their suffixes, with tests of a known value in each form and of a
  garbled number.

5 dBm mode potentially unstable on crossed supplies
---------------------------------------------------

- Seen: in the 5 dBm mode at ss, 85 C, passives high, VDDPA 3.6 V and VDDD 1.62 V, die-level K read 0.81 at 2.51
  GHz at code 16 (sparam), with mu 0.988 and abs(S22) 0.948, and 0.88 at code 17, the code that the trim picks
  there (a copy of the sparam deck with the trim pins changed). The mode's corners paired slow transistors only
  with 3.0 V, and the crossings study ran only the main mode, so no run had reached this point.
- Cause: the cascode's drain and mid stripes ran side by side along the whole of each finger, 58 fF from each
  drain to its mid node in the extraction. With the cascode's gate held by C2, that capacitance and the mid node's
  own form a common-gate Colpitts divider, whose negative conductance at the drain grows as the cascode's gm
  falls. In copies of the same deck, an ideal VCAS at the gates gave abs(S22) 1.09, and the 58 fF taken out of the
  extraction gave K 16.5.
- Fix: the cascode's metal-1 stripes cover only the half of each finger that holds their vias, which leaves 26 fF.
  K at that corner reads 8.39 at code 16 and 8.28 at code 17, and the corner stays in ``signoff/pa_5dbm.toml``
  (ss_hot_pahigh). A damping resistor at the cascode gate and a higher idle current were tried first
  (doc/attempts.rst).

Package ladder out of steps in the 5 dBm mode
---------------------------------------------

- Seen: the first full run with the cascode's half stripes ended SIGNOFF FAIL on ``signoff/pa_5dbm.toml``:
  large_signal stopped at tt, ff_hot and sf_hot_high with 1 dB of compression not bracketed in the package after
  three ladder transients (1.17 dB compressed at -13.03 dBm drive at tt), so none of the bench's rows had a value
  there.
- Cause: in the 5 dBm mode the package's runs near 5 dBm show no compression, so the package's ladder starts at
  the die-level model's P1dB drive. With the half stripes the die-level P1dB rose, and the package's 1 dB point
  lay up to 4 dB of drive under that start.
- Fix: the package's ladder takes up to five 1 dB steps (PACKAGE_LADDER_RUNS in ``benches/large_signal.py``), with
  tests of a shift that the pads' three steps cannot reach and of one beyond five. The pads' ladder keeps three.
