Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan. They
worked cases by hand and with short calculations; nothing was simulated at review. A second reading of the
plan added case E1. Each finding below has the run or test that covers it in this project.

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
       reference is a low-drive transient of the same bench.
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
     - Not built yet: the drawn core and its configuration are on the pending list under this rule. The whole
       ``signoff run signoff/pa.toml`` of the first cut takes under a minute of wall time and about 4.6 CPU
       minutes on 8 cores, far under the plan's estimate, so a second pass on the extracted core fits.

Odd-mode loop with Riso removed
-------------------------------

We ran odd_loop at tt on a copy of pa_core with Riso taken out
(``signoff sim signoff/pa.toml odd_loop --corner tt``, schematic netlists, 2026-12-21). The drain loop then
crosses zero phase at 2.52 GHz with abs(L) of 0.89, against the specification's 0.5. With Riso at 493 ohm the
same bench gives 0.279, at a crossing near 0.24 GHz. The gate plane reads 0.057 in both cases.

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
