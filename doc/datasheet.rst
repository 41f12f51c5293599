hydracell_pa datasheet
======================

hydracell_pa is a 2.45 GHz power-amplifier hard macro on SKY130 for a wearable health-patch radio. It gives at
least 8 dBm at 1 dB compression into 50 ohm from a 3.0 to 3.6 V cell supply and a 1.62 to 1.98 V driver
supply, over -20 to 85 C.

Design
------

A resistively self-biased CMOS inverter takes the input from a 50 ohm source and drives a lumped
Wilkinson-type splitter. The splitter feeds the gates of two cascode class-AB cells in parallel, each an
nfet_01v8 (240 um, L 0.15 um) under an nfet_g5v0d10v5 cascode (480 um, L 0.5 um). Their drains meet in a
lumped Wilkinson-type combiner. Each arm is an L section, an 11.0 nH coil on the drawn drain's own
capacitance. The match feeds VDDPA to the drains through an 8.28 nH coil and blocks the DC to RFOUT with 7 pF,
which gives each cell a load line of 428 to 444 ohm at the pads and 557 to 578 ohm behind the stated
package's output lead (drain_load bench at the seven corners, abs(Z)^2 / Re Z of the arm with its coil's
resistance). The 5 dBm mode (Modes, below) replaces the match and keeps everything else.

Two paralleled cells can oscillate in the odd mode, in the loop through their shared split and combine nodes,
while a K-factor check sees only the even mode. A poly isolation resistor Riso (about 395 ohm) across the two
drains damps that loop, and the odd-mode loop gain shows it (see Stability below).

A bias mirror sets the cells' gate bias VB from a 100 uA reference current. Its output is a scaled replica of a
whole cell, cascode included, so the quiescent current follows the cells over temperature. A 5-bit binary DAC
on the static pins TRIM4 to TRIM0 trims the current by about -40 to +38 % of its value at code 16. VCAS comes
from VDDD. The enable pin EN powers the macro down between packets (Power-down, below). The macro has no
logic: EN and the driver's sequencing are kit transistors in the driver and the bias.

VSS returns the driver and the splitter and VSSPA the cells, their bias, the combiner and the match. A metal-4
strap of about 0.3 ohm joins them on the die, so the cells' gates and sources share one ground whatever the
package.

::

          VDDD (1.62 to 1.98 V)                                 VDDPA (3.0 to 3.6 V)
            |                                                          |
 RFIN --[C]-+-[inverter]--[splitter]--G1--[cell 1]--D1--[combiner]--OUTC--[match]-- RFOUT
            (Rf self-bias)    | Riso_s   |           | Riso |          (feed coil, DC block)
                              +------G2--[cell 2]--D2--+
 IREF, TRIM4..TRIM0, EN --[bias mirror, 5-bit DAC, cell replica]-- VB (gates, through 150 ohm), VCAS (from VDDD)
                          \-- DON to the driver once VB has risen
 VSS: driver, splitter     VSSPA: cells, bias, combiner, match     joined on the die by a 0.3 ohm strap

Three blocks are drawn in Magic, and every figure below simulates their extractions: the core (the two cells
and Riso, drawn as mirror images about their common axis), the driver, and the bias with its DAC's unit
array. The splitter, combiner and match are schematics of coils and capacitors. The driver takes RFIN through
a 1.5 pF DC block, and the bias takes VDDD through a 75 ohm feed. Both keep the stability of the ground
window, which the extracted capacitance of the first layouts had closed. In the core, each of the cascode's
metal-1 stripes covers only the half of its finger that holds its vias. Drain and mid stripes side by side put
58 fF from each drain onto its mid node, which with the cascode's gate held by C2 makes the drain's
conductance negative near the carrier. The half stripes leave 26 fF.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Wiring capacitance at its RF nodes
   * - pa_core
     - 17,413 um2
     - 62.3 fF at each drain, 35.3 fF at each gate
   * - pa_driver
     - 1,795 um2
     - 52.7 fF at OUT, 46.0 fF at the inverter's gate, 16.1 fF at RFIN beside the DC block
   * - pa_bias
     - 26,706 um2
     - 109.7 fF at VB, 156.5 fF at VCAS

.. image:: pa_core_layout.png
   :width: 480

.. image:: pa_driver_layout.png
   :width: 480

.. image:: pa_bias_layout.png
   :width: 480

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Range
     - Notes
   * - RFIN
     - RF input
     - 50 ohm source
     - AC-coupled inside
   * - RFOUT
     - RF output
     - 50 ohm load
     - DC-blocked inside
   * - VDDPA
     - supply
     - 3.0 to 3.6 V
     - the two cells alone, through the match's feed coil
   * - VDDD
     - supply
     - 1.62 to 1.98 V
     - driver, bias, trim and VCAS
   * - VSS
     - ground
     - 0 V
     - driver and splitter
   * - VSSPA
     - ground
     - 0 V
     - cells, bias, combiner and match; joined to VSS on the die by a 0.3 ohm strap
   * - IREF
     - bias input
     - 100 uA into the pin
     - reference current from the board. The source's compliance must not exceed VDDD (a source powered from
       VDDD, as in the startup bench). Until VDDD is up the pin has no path, and a higher compliance lifts it
       above the thin gates' 1.95 V rating.
   * - TRIM4 to TRIM0
     - static logic inputs
     - 0 or VDDD
     - binary trim code, MSB first; 16 (TRIM4 high) is midscale
   * - EN
     - logic input
     - 0 or VDDD
     - high is on; low powers the macro down (Power-down, below)


Absolute maximum ratings
------------------------

The ratings are the conditions at which the stress rows were run. No run was made beyond them, so they are
not a margin study.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Rating
     - Shown by
   * - VDDPA
     - 3.6 V
     - peak cascode Vds 6.59 V and Vdg 5.70 V at ff_cold (kit limit 10.5 V) at 0 dBm drive in the 8 dBm mode,
       6.91 and 6.05 V in the 5 dBm mode; through both EN edges 7.66 and 6.80 V (5 dBm mode, ff_cold)
   * - VDDD
     - 1.98 V
     - peak thin-device Vds 1.43 V (sf_hot_high, 5 dBm mode) and Vgs 1.28 V (ss_cold) (kit limit 1.95 V) at
       0 dBm drive; through both EN edges Vgs 1.30 V (ff_cold) and Vgd 1.73 V (sf_hot_high)
   * - Available drive at RFIN
     - 0 dBm
     - the same runs, with EN high, low or switching
   * - Temperature
     - -20 to 85 C
     - every row

Electrical characteristics
--------------------------

Every figure below is from ``signoff run signoff/pa.toml`` in ``.ci/run`` of 2026-12-23, read from its
``spec/values.csv`` by ``python3 -m docgen.characteristics``, which writes the table. "extracted blocks"
means transistors, with pa_core, pa_driver and pa_bias from their Magic extractions (capacitance only, each
finger array merged into one finger repeated by m) and the splitter, combiner and match on their schematics,
with estimated wire loads on the routes between blocks. "model" means the
envelope model, whose tables come from block transients at the same corner. Min and max are taken over the
five corners of the specification (tt, ss_hot, ss_cold, ff_cold, ff_hot), the added corners ss_cold_plow
(ss_cold with the passives low) and sf_hot_high (sf, 3.6 V, 1.98 V, 85 C) and, where named, the mismatch
samples; typ is tt. The corner or sample that gives each extreme is in parentheses.

.. characteristics begin
.. Generated by python3 -m docgen.characteristics from build/signoff/pa/spec/values.csv. Do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 24 22 12 8 12 6 12

   * - Parameter
     - Conditions
     - Min (where)
     - Typ (tt)
     - Max (where)
     - Unit
     - From
   * - Output power
     - 0 dBm available drive
     - 12.41 (ss_hot)
     - 14.19
     - 15.36 (ff_cold)
     - dBm
     - extracted blocks
   * - Output P1dB
     - 
     - 8.63 (ss_cold_plow)
     - 11.79
     - 12.81 (sf_hot_high)
     - dBm
     - extracted blocks
   * - Output P1dB
     - 
     - 9.38 (ss_cold_plow)
     - 12.24
     - 13.41 (sf_hot_high)
     - dBm
     - model
   * - Model output against transistors
     - at the model's P1dB drive, tt
     - 0.28 (tt)
     - 0.28
     - 0.28 (tt)
     - dB
     - model and extracted blocks
   * - Drain efficiency
     - 8 dBm output
     - 21.8 (sf_hot_high)
     - 24.3
     - 27.4 (ss_cold)
     - %
     - extracted blocks
   * - Output P1dB
     - integration environment
     - 8.61 (ss_cold_plow)
     - 10.65
     - 11.44 (sf_hot_high)
     - dBm
     - extracted blocks
   * - Drain efficiency
     - 8 dBm output, integration environment
     - 22.9 (sf_hot_high)
     - 25.6
     - 28.5 (ss_cold_plow)
     - %
     - extracted blocks
   * - Supply power, driver and bias included
     - 8 dBm output, tt
     - 35.9 (tt)
     - 35.9
     - 35.9 (tt)
     - mW
     - extracted blocks
   * - Third harmonic
     - 8 dBm output
     - -50.3 (sf_hot_high)
     - -48.4
     - -45.2 (ss_cold_plow)
     - dBc
     - extracted blocks
   * - Transducer gain
     - small signal, 2.45 GHz
     - 20.77 (ss_cold_plow)
     - 23.85
     - 24.38 (ff_cold)
     - dB
     - extracted blocks
   * - Transducer gain
     - small signal, 2.45 GHz
     - 21.20 (ss_cold_plow)
     - 24.18
     - 24.71 (ff_cold)
     - dB
     - model
   * - Least Rollett K
     - 0.1 to 10 GHz, die-level ground
     - 5.48 (ss_cold)
     - 6.40
     - 8.70 (ff_hot)
     - 
     - extracted blocks
   * - Least Rollett K
     - 0.1 to 10 GHz, in the package
     - 2.13 (ff_cold)
     - 2.59
     - 3.32 (ss_hot)
     - 
     - extracted blocks
   * - Transducer gain
     - small signal, 2.45 GHz, in the package
     - 22.75 (ss_cold_plow)
     - 25.83
     - 26.70 (ff_cold)
     - dB
     - extracted blocks
   * - Least Rollett K
     - 0.1 to 10 GHz, chip-scale package
     - 6.61 (ff_cold)
     - 7.22
     - 9.94 (ff_hot)
     - 
     - extracted blocks
   * - Least Rollett K
     - 0.1 to 10 GHz, grounds at 0.2 nH, supplies at 0.1 and 2 nH
     - 1.79 (ff_cold)
     - 1.92
     - 2.34 (ff_hot)
     - 
     - extracted blocks
   * - Least Rollett K
     - 0.1 to 10 GHz, grounds at 0.3 nH, supplies at 0.1 and 2 nH
     - 1.41 (ff_cold)
     - 1.53
     - 1.80 (ff_hot)
     - 
     - extracted blocks
   * - Gain peak over the carrier's gain
     - 0.1 to 10 GHz, die level
     - 0.02 (ff_cold)
     - 0.12
     - 0.32 (ss_cold)
     - dB
     - extracted blocks
   * - Odd-mode loop gain
     - at a zero-phase crossing, 0.1 to 10 GHz
     - 0.375 (sf_hot_high)
     - 0.380
     - 0.442 (ss_hot)
     - 
     - extracted blocks
   * - Odd-mode loop gain
     - 20 mismatch samples at tt
     - 0.378 (tt #11)
     - 
     - 0.403 (tt #1)
     - 
     - extracted blocks
   * - Odd-mode phase margin
     - 0.1 to 10 GHz
     - 53.7 (ss_hot)
     - 59.9
     - 66.9 (ss_cold_plow)
     - deg
     - extracted blocks
   * - Quiescent current before trim
     - code 16
     - 5.75 (ss_cold_plow)
     - 5.86
     - 5.91 (ff_cold)
     - mA
     - extracted blocks
   * - Quiescent current before trim
     - code 16, 20 mismatch samples at tt and ff_cold
     - 5.37 (tt #10)
     - 
     - 6.39 (ff_cold #6)
     - mA
     - extracted blocks
   * - Quiescent current error after trim
     - -20 to 85 C
     - 0.54 (tt)
     - 0.54
     - 1.39 (sf_hot_high)
     - %
     - extracted blocks
   * - Quiescent current error after trim
     - -20 to 85 C, 20 mismatch samples at tt and ff_cold
     - 0.26 (tt #7)
     - 
     - 2.32 (tt #10)
     - %
     - extracted blocks
   * - Driver self-bias loop phase margin
     - 
     - 74.7 (ss_cold_plow)
     - 80.6
     - 86.8 (ff_cold)
     - deg
     - extracted blocks
   * - Start-up settling
     - supply ramp to 1 % of final
     - 440 (ff_cold)
     - 480
     - 530 (ss_hot)
     - ns
     - extracted blocks

.. characteristics end

The specification's limits are:

- output P1dB of at least 8 dBm, and at least 20 % drain efficiency at 8 dBm
- supply power at 8 dBm of at most 60 mW at tt
- small-signal gain of at least 10 dB
- K above 1 and odd-mode loop gain below 0.5 from 0.1 to 10 GHz
- quiescent current within 6 % of 6 mA after trim, with mismatch
- model within 0.5 dB of the transistors at P1dB, at tt
- third harmonic at or below -30 dBc at 8 dBm (a stretch row)

.. image:: plots/output_power.png
   :width: 560

The curves are the model and the points are transistor transients of the whole PA at the same corner. The
model's output at its own P1dB drive lies 0.22 (ss_hot) to 0.36 dB (ff_hot) above the transistors at the
seven corners, from the large_signal runs of the full run. Where the gain falls slowly with drive, that small
error moves the drive at which 1 dB is reached, so the model's P1dB lies 0.45 (tt) to 0.75 dB (ss_cold_plow)
above the transistors' in the full run. The P1dB rows use the transistors' figure.

.. image:: plots/drain_efficiency.png
   :width: 560

.. image:: plots/s_parameters.png
   :width: 560

These plots, and those of the odd-mode loop gain, the quiescent current and the turn-on, were drawn by
``make datasheet`` on 2026-12-23 from the three drawn blocks as extracted now.

Envelope model
--------------

``hydracell/model.py`` holds two cascaded AM-AM/AM-PM tables. The first maps the wave incident at RFIN to the
gate voltage, with the driver and splitter loaded by the core, whose drains sit on VDDPA for that table. The second maps the gate voltage to the voltage
across the 50 ohm load, through the core, combiner and match. Each table holds ten levels, and gain and phase
are interpolated against input level in dB by monotone cubic segments. Below its lowest level a stage is
linear, and above its highest it is not defined. The model takes a stream of complex envelope samples (peak
volts) and returns the output envelope, and gives the compression curve, the drive for a given output, and the
1 dB compression point. The large_signal bench builds it at each corner and writes its curve to
``model_curve.csv``.

Trim procedure
--------------

At test, with no RF, code 16 on the trim pins, 27 C and the part's own supplies, the tester reads the VDDPA
current and runs ``python3 -m hydracell.trim READING_MA``. It prints the code and the five pin levels, which are
held from then on over temperature.

::

   $ python3 -m hydracell.trim 5.77
   5.7700 mA: code 18  TRIM4=1 TRIM3=0 TRIM2=0 TRIM1=1 TRIM0=0  expected 6.061 mA

The procedure assumes the DAC law I(code) = I16 (23.7 + code) / 39.7, where I16 is the reading. It accepts
readings from 4.2066 to 10.3924 mA, the range in which code 31 or code 0 brings the current within 3.4 % of
6 mA at 27 C. The other 2.6 % of the 6 % limit is left for the held code's drift to -20 and 85 C (up to 1.6 %)
and the DAC's departure from the law (up to 1.0 %), so every accepted part ends within 6 % at every
temperature. It refuses a missing, non-numeric, non-finite or out-of-window reading with a one-line error and
exit status 1. Given no argument it reads a lot, one reading a line, from standard input. The dac_law bench
holds the DAC to the law within 0.62 % over the 32 codes at every corner.

The stability figures are stated near the trimmed current (6 mA, or 3.5 mA in the 5 dBm mode). K is signed off
at code 16 and the odd-mode loop gain at codes 16 and 31. Lower codes lower the cells' current and lie outside
that sign-off, so the pins carry the picked code whenever EN is high.

.. image:: plots/quiescent_current.png
   :width: 560

Power-down
----------

EN low powers the macro down between packets. Every branch from VDDD opens (the driver's inverter, the trim
DAC's common line and the bias's level-shift leg) and VB is pulled to VSSPA, so the cells carry only leakage.
The reference diode stays connected, so the current driven into IREF keeps flowing to VSSPA, and a host that
stops IREF in sleep starts again from a grounded IREF line. On EN rising the driver turns on only once VB has
risen, and on EN falling it turns off before VB falls, so RF at RFIN never reaches gates that sit near zero.
EN and this sequencing are transistors in the driver and the bias; the macro has no logic cells.

Every figure below is from the enable bench in ``signoff run signoff/pa.toml`` and ``signoff run
signoff/pa_5dbm.toml`` in ``.ci/run`` of 2026-12-23, with 0 dBm available at RFIN throughout and the IREF
source driving 100 uA (58.3 uA in the 5 dBm mode) through 1 Mohm. The supply currents exclude the IREF
source. Worst is over the seven corners of the Electrical characteristics, and in the 5 dBm mode over
ss_hot_pahigh as well.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - 8 dBm mode, typ
     - 8 dBm mode, worst
     - 5 dBm mode, typ
     - 5 dBm mode, worst
     - Limit
     - Unit
   * - Supply current with EN low
     - larger of VDDPA and VDDD
     - 0.041
     - 0.419 (ff_hot)
     - 0.040
     - 0.419 (ff_hot)
     - 1 at tt, 10
     - uA
   * - IREF current with EN low
     - into the pin
     - 101.1
     - 101.3 (sf_hot_high)
     - 59.5
     - 59.7 (sf_hot_high)
     - stated
     - uA
   * - Turn-off time
     - EN falling to each supply under 1 uA
     - 0.115
     - 0.118 (ss_hot)
     - 0.112
     - 0.116 (ss_hot_pahigh)
     - 1
     - us
   * - Turn-on time
     - EN rising to the cells' current within 5 % and the output within 0.5 dB, IREF driven throughout
     - 0.31
     - 0.37 (ss_hot)
     - 0.62
     - 0.75 (ss_cold_plow)
     - 2
     - us
   * - Turn-on time
     - the same, IREF started with EN from a grounded line
     - 0.42
     - 0.50 (ss_hot)
     - 0.76
     - 0.92 (ss_hot_pahigh)
     - 2
     - us
   * - Cell current peak on turn-on
     - over its settled value
     - 1.000
     - 1.000 (sf_hot_high)
     - 1.000
     - 1.001 (ff_cold)
     - 1.5
     -
   * - Isolation
     - on-state output over the output with EN low, read 1.0 to 1.1 us after EN falls, while the cells' mid
       nodes still rise; the isolation falls as they settle, and the settled off state is not measured
     - 81.5
     - 70.6 (ss_cold_plow)
     - 77.7
     - 67.4 (ss_cold_plow)
     - at least 30
     - dB
   * - Thin-device Vgs, Vgd
     - through both EN edges
     - 1.29, 1.49
     - 1.30 (ff_cold), 1.73 (sf_hot_high)
     - 1.24, 1.49
     - 1.26 (ff_cold), 1.73 (sf_hot_high)
     - 1.95
     - V
   * - Cascode Vds, Vdg
     - through both EN edges
     - 6.07, 5.19
     - 6.85, 5.97 (ff_cold)
     - 6.72, 5.86
     - 7.66, 6.80 (ff_cold)
     - 10.5
     - V

The turn-on time is set by VB. The bias charges the cells' gate decoupling from VDDD until the driver's enable
rises, and the bias loop then settles the last 0.1 to 0.2 V and the dip that the driver's own turn-on puts on
VB through the splitter's DC block. At 3.5 mA the loop's current is smaller, so the 5 dBm mode takes about
twice as long. The plots are drawn by ``docgen/datasheet.py`` from the enable runs of ``make datasheet`` of
2026-12-23: solid lines are the part
with IREF driven throughout, dashed lines the part whose IREF starts with EN.

.. image:: plots/turn_on.png
   :width: 560

.. image:: plots/turn_on_5dbm.png
   :width: 560

Stability
---------

The even mode is judged by Rollett's K from the S-parameters between RFIN and RFOUT. The odd mode is judged by
the wave loop gain at the core's pins G1 and D1 under an antiphase injection, against the splitter's and the
combiner's port impedances (150 and 450 ohm), at trim codes 16 and 31. Its figure is the loop gain wherever
its phase crosses zero from 0.1 to 10 GHz, and the phase margin of Z_network / Z_core where their magnitudes
meet is printed beside it, since it needs no reference.

At trim codes 16 and 31 and at every corner, the odd-mode loop gain at its zero-phase crossings is at most
0.442 (ss_hot), and 0.378 to 0.403 over 20 mismatch samples at tt, against the limit of 0.5. The phase
margin is at least 53.7 degrees (ss_hot); 45 degrees would be a Q of 1 for the odd mode. The same figure on the
drawn core's own configuration (``signoff run signoff/pa_core.toml``) is 0.380 to 0.442 at tt, ss_hot and
ff_cold. With Riso taken out (the planted fault riso_removed), the loop gain reads 0.955 to 0.962 at the seven
corners, which shows that Riso is what damps the loop. Under drive, an antiphase current kick at the drains
after settling at the 8 dBm drive leaves at most 5.8e-5 of its first peak after ten periods (odd_decay). The
even mode holds least K of 5.48 (ss_cold) on the die and 2.13 (ff_cold) through the stated package below.

.. image:: plots/odd_loop_gain.png
   :width: 560

Package
-------

Each pin reaches the board through its own bond wire and lead, and the RF source and the 50 ohm load return to
the board ground. The output current therefore returns through the ground wires, and the die's ground moves
against the board with it. The window below is the range of ground wire in which K stays above 1 for every
supply wire from 0.1 to 2 nH.

.. list-table::
   :header-rows: 1

   * - Pin
     - Stated package
     - Range over which K stays above 1
   * - VDDPA, VDDD
     - 1 nH, 50 mohm
     - 0.1 to 2 nH, with the grounds inside their window
   * - VSS, VSSPA, each on its own pin
     - 0.2 nH, 10 mohm
     - up to 0.2 nH over every corner and crossing run; up to 0.3 nH at the seven sign-off corners
   * - VSS and VSSPA on one pin
     - not stated
     - up to 0.1 nH; 0.2 nH gives K of 0.89 (ff_cold)
   * - RFIN, RFOUT, IREF, TRIM4 to TRIM0
     - 1 nH, 50 mohm
     - a series wire at a port leaves K unchanged

The window comes from ``make package-sweep`` of 2026-12-22: each supply wire at 0.1, 0.5 and 2 nH and each
ground wire at 0.05, 0.1, 0.2, 0.3 and 0.5 nH, set apart (225 packages), then both grounds in one pin of
0.05 to 0.5 nH, at the seven sign-off corners and the sixteen crossings of doc/corners.rst. At the sign-off
corners the window reaches 0.3 nH, and its edge at ff_cold reads 1.04. sf and fs at 3.6 V and -20 C, the
crossings of highest gain, hold only to 0.2 nH. A ground pin of 0.2 nH needs short down-bonds to an exposed
pad, or several wires in parallel. The sweep ran on the core with full-length cascode stripes and was not run
again. With the half stripes the window's edges in the full run read at least 1.79 at 0.2 nH and 1.41 at
0.3 nH (ff_cold), against 1.34 and 1.03 before.

On-chip damping
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Block
     - Element
     - Value
     - Purpose
   * - pa_top
     - metal-4 strap, VSS to VSSPA
     - about 0.3 ohm (20 by 130 um)
     - keeps the cells' sources on the ground that holds their gates; apart, a VSSPA wire made the drains'
       resistance negative
   * - pa_match
     - RSNUB in series with C4, VDDPA to VSSPA
     - 4.0 ohm, 80 pF
     - closes the feed's RF current on the die and damps its ring with the supply and ground wires
   * - pa_bias
     - RFEED in series with the bias's supply
     - about 75 ohm (11.46 by 1.36 um)
     - damps the VDDD wire's resonance with the bias's wells and wiring, near 5 GHz with a 2 nH wire

The driver's VDDD has no RF decoupling. A capacitor there, bare or damped, halved the ground window
(doc/attempts.rst), so the driver's gain moves by up to 1.2 dB with the VDDD wire.

Figures with the packages
~~~~~~~~~~~~~~~~~~~~~~~~~

From the full run of 2026-12-23 (bench sparam_package). Gain is the transducer gain at 2.45 GHz between 50 ohm
ports on the board, and least K is taken over 0.1 to 10 GHz. The window's edges have both grounds at the bound
and each supply wire at 0.1 and at 2 nH.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, stated (dB)
     - Least K, stated
     - Least K, chip-scale
     - Least K, 0.2 nH edges
     - Least K, 0.3 nH edges
   * - tt
     - 25.83
     - 2.59
     - 7.22
     - 1.92
     - 1.53
   * - ss_hot
     - 23.58
     - 3.32
     - 8.26
     - 2.12
     - 1.64
   * - ss_cold
     - 25.17
     - 2.84
     - 6.98
     - 1.92
     - 1.53
   * - ff_cold
     - 26.70
     - 2.13
     - 6.61
     - 1.79
     - 1.41
   * - ff_hot
     - 23.33
     - 3.04
     - 9.94
     - 2.34
     - 1.80
   * - ss_cold_plow
     - 22.75
     - 2.92
     - 9.15
     - 2.15
     - 1.67
   * - sf_hot_high
     - 25.03
     - 2.86
     - 8.01
     - 2.05
     - 1.63

The chip-scale package has 0.1 nH on each supply and 0.05 nH on each ground. The project rows
k_factor_package, k_factor_chipscale, k_factor_window and k_factor_window_goal (each a goal of K above 1) and
gain_package (at least 10 dB) in ``signoff/pa.toml`` hold these figures at every corner. The bench holds no
mutual inductance between wires and no board decoupling. Each supply is an ideal source behind 0.1 ohm at the
board end of its wire.

Large signal in the package
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The large-signal figures below come from transistor transients of the whole PA in the integration
environment: the stated package on every pin, the RF source and the 50 ohm load on the board, and every coil
at its least self-resonance with its inductance and Q at 2.45 GHz held (Coils). The pads' figures are beside
them. Both are from ``make integration`` of 2026-12-22 (doc/corners.rst), run before the power-down switches
went in, before the driver and the bias were drawn and before the cascode's half stripes. At the corners that
the full run holds, its figures now differ from these by -0.29 to +0.51 dB of P1dB and -0.72 to -1.22 points of
efficiency.

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB, pads (dBm)
     - P1dB, package (dBm)
     - Drain efficiency at 8 dBm, pads (%)
     - Drain efficiency at 8 dBm, package (%)
   * - tt
     - 11.51
     - 10.28
     - 24.92
     - 26.35
   * - ss_hot
     - 9.34
     - 8.94
     - 27.37
     - 28.97
   * - ss_cold
     - 9.59
     - 9.31
     - 28.06
     - 29.68
   * - ff_cold
     - 11.67
     - 10.52
     - 23.20
     - 24.60
   * - ff_hot
     - 11.88
     - 10.64
     - 22.72
     - 24.14
   * - ss_cold_plow
     - 8.91
     - 8.90
     - 27.95
     - 29.68
   * - sf_hot_high
     - 12.42
     - 10.93
     - 22.51
     - 23.81

The package's RFOUT lead puts about +j15 ohm in series with the load and raises the cells' load line. The
match's 7 pF DC block takes back part of it, which puts the load line at 436 ohm at the pads and 568 ohm
behind the lead at tt (drain_load), against about 490 and 630 ohm (hand figures) with the former 18 pF block. The project rows p1db_package (at least 8 dBm) and drain_efficiency_package
(at least 20 %) hold these figures at tt, ss_hot, ss_cold_plow and sf_hot_high in every CI run. Over the
sixteen crossings the least P1dB in the package was 8.76 dBm (ss_hot_plow) in that study. The design target of
9 dBm is not met at ss_cold_plow, where the full run gives 8.63 dBm at the pads and 8.61 dBm in the package.

Modes
-----

The macro is built with one of two output matches, chosen at integration. The driver, splitter, drawn core,
combiner and bias are the same in both. In the 5 dBm mode pa_match_5dbm adds a 1.63 nH series coil ahead of
the 7 pF DC block and takes a 7.27 nH feed coil, an L-section that lowers the resistance at OUTC and raises its
reactance, so the load line rises by 1.6 times while the drain stays resonated. The cells idle at 3.5 mA, and
the reference current into IREF is scaled to 58.3 uA so that the trim code stays near midscale. The tester
trims with ``python3 -m hydracell.trim --mode 5dbm READING``, which accepts readings of 2.4539 to 6.0622 mA at
code 16.

.. list-table:: Modes, drain_load and large_signal of each mode's CI run on 2026-12-23
   :header-rows: 1

   * - Quantity
     - 8 dBm mode
     - 5 dBm mode
   * - Match
     - pa_match: 8.28 nH feed coil, 7 pF block
     - pa_match_5dbm: 7.27 nH feed coil, 1.63 nH series coil, 7 pF block
   * - Z_OUTC at tt (ohm)
     - 48.5 + j9.5
     - 34.5 + j26.4
   * - Load line at each drain, pads (ohm)
     - 428 to 444
     - 682 to 706
   * - Load line behind the RF lead (ohm)
     - 557 to 578
     - 863 to 890
   * - Network loss, pads and behind the lead (dB)
     - 0.59 to 0.60, 0.69 to 0.70
     - 0.94 to 0.96, 1.09 to 1.12
   * - Quiescent current after trim (mA)
     - 6.0
     - 3.5
   * - IREF (uA)
     - 100
     - 58.3
   * - Least P1dB, pads (dBm)
     - 8.63 (ss_cold_plow)
     - 9.20 (ss_cold_plow)
   * - Least P1dB, integration environment (dBm)
     - 8.61 (ss_cold_plow)
     - 8.04 (ss_hot)
   * - Least drain efficiency at the mode's output, pads (%)
     - 21.81 at 8 dBm (sf_hot_high)
     - 18.17 at 5 dBm (sf_hot_high)
   * - Least drain efficiency, integration environment (%)
     - 22.94 at 8 dBm (sf_hot_high)
     - 18.97 at 5 dBm (sf_hot_high)
   * - Supply power at the mode's output, tt (mW)
     - 35.89 at 8 dBm
     - 25.22 at 5 dBm

The 5 dBm mode's operating point was chosen from a sweep of transients over the load line and the quiescent
current (doc/mode_sweep.rst, written by ``make mode-sweep``). Efficiency at 5 dBm rises as the cells go toward
class B. On the core as it was then, with full-length cascode stripes, die-level K fell under 1 at the carrier
below 3.5 mA, so the mode runs at 3.5 mA on the highest load line that keeps P1dB at 6 dBm in the package there
(700 ohm by the hand design). With the half stripes die-level K at 700 ohm stays above 12 down to 1.5 mA at the
seven corners and ss_hot_pahigh (sparam with IREF scaled). The sweep was not run again, and the point was not
moved.

The table below also takes in ss_hot_pahigh (ss, VDDPA 3.6 V, VDDD 1.62 V, 85 C, passives high), a corner of
this mode alone, the crossing of the two supplies where die-level K is least (doc/corners.rst).

.. characteristics 5dbm begin
.. Generated by python3 -m docgen.characteristics --mode 5dbm from build/signoff/pa_5dbm/spec/values.csv. Do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 24 22 12 8 12 6 12

   * - Parameter
     - Conditions
     - Min (where)
     - Typ (tt)
     - Max (where)
     - Unit
     - From
   * - Output P1dB
     - 
     - 9.20 (ss_cold_plow)
     - 10.96
     - 11.96 (sf_hot_high)
     - dBm
     - extracted blocks
   * - Output P1dB
     - 
     - 9.72 (ss_hot)
     - 11.32
     - 12.37 (sf_hot_high)
     - dBm
     - model
   * - Model output against transistors
     - at the model's P1dB drive, tt
     - 0.29 (tt)
     - 0.29
     - 0.29 (tt)
     - dB
     - model and extracted blocks
   * - Drain efficiency
     - 5 dBm output
     - 18.2 (sf_hot_high)
     - 20.4
     - 23.0 (ss_cold)
     - %
     - extracted blocks
   * - Output P1dB
     - integration environment
     - 8.04 (ss_hot)
     - 9.00
     - 9.82 (sf_hot_high)
     - dBm
     - extracted blocks
   * - Drain efficiency
     - 5 dBm output, integration environment
     - 19.0 (sf_hot_high)
     - 21.3
     - 23.6 (ss_cold_plow)
     - %
     - extracted blocks
   * - Supply power, driver and bias included
     - 5 dBm output, tt
     - 25.2 (tt)
     - 25.2
     - 25.2 (tt)
     - mW
     - extracted blocks
   * - Third harmonic
     - 5 dBm output
     - -66.6 (sf_hot_high)
     - -59.1
     - -54.9 (ss_cold)
     - dBc
     - extracted blocks
   * - Transducer gain
     - small signal, 2.45 GHz
     - 19.03 (ss_cold_plow)
     - 21.94
     - 22.68 (ff_cold)
     - dB
     - extracted blocks
   * - Least Rollett K
     - 0.1 to 10 GHz, die-level ground
     - 7.54 (ss_cold)
     - 8.70
     - 11.65 (ff_hot)
     - 
     - extracted blocks
   * - Least Rollett K
     - 0.1 to 10 GHz, in the package
     - 2.88 (ff_cold)
     - 3.57
     - 4.72 (ss_hot)
     - 
     - extracted blocks
   * - Least Rollett K
     - 0.1 to 10 GHz, chip-scale package
     - 9.20 (ff_cold)
     - 11.14
     - 15.51 (ff_hot)
     - 
     - extracted blocks
   * - Least Rollett K
     - 0.1 to 10 GHz, grounds at 0.2 nH, supplies at 0.1 and 2 nH
     - 2.30 (ff_cold)
     - 2.54
     - 3.20 (ff_hot)
     - 
     - extracted blocks
   * - Least Rollett K
     - 0.1 to 10 GHz, grounds at 0.3 nH, supplies at 0.1 and 2 nH
     - 1.77 (ff_cold)
     - 1.95
     - 2.37 (ff_hot)
     - 
     - extracted blocks
   * - Gain peak over the carrier's gain
     - 0.1 to 10 GHz, die level
     - 0.10 (ff_hot)
     - 0.17
     - 0.38 (sf_hot_high)
     - dB
     - extracted blocks
   * - Odd-mode loop gain
     - at a zero-phase crossing, 0.1 to 10 GHz
     - 0.374 (sf_hot_high)
     - 0.379
     - 0.441 (ss_hot)
     - 
     - extracted blocks
   * - Odd-mode phase margin
     - 0.1 to 10 GHz
     - 53.4 (ss_hot)
     - 59.7
     - 66.8 (ss_cold_plow)
     - deg
     - extracted blocks
   * - Load line at each drain
     - small signal, at the pads
     - 682 (ff_hot)
     - 695
     - 706 (ss_hot)
     - ohm
     - extracted blocks
   * - Load line at each drain
     - small signal, behind the RF lead
     - 863 (ff_cold)
     - 878
     - 890 (ss_cold)
     - ohm
     - extracted blocks
   * - Loss of arms and match
     - small signal, at the pads
     - 0.94 (ff_cold)
     - 0.95
     - 0.96 (ss_hot)
     - dB
     - extracted blocks
   * - Quiescent current before trim
     - code 16
     - 3.34 (ss_cold_plow)
     - 3.41
     - 3.45 (ff_cold)
     - mA
     - extracted blocks
   * - Quiescent current before trim
     - code 16, 20 mismatch samples at tt and ff_cold
     - 3.09 (tt #10)
     - 
     - 3.78 (ff_cold #6)
     - mA
     - extracted blocks
   * - Quiescent current error after trim
     - -20 to 85 C
     - 0.56 (tt)
     - 0.56
     - 1.74 (ss_hot)
     - %
     - extracted blocks
   * - Quiescent current error after trim
     - -20 to 85 C, 20 mismatch samples at tt and ff_cold
     - 0.34 (tt #8)
     - 
     - 2.40 (tt #2)
     - %
     - extracted blocks
   * - Cascode drain-source peak
     - 0 dBm available drive
     - 5.50 (ss_hot)
     - 6.28
     - 6.91 (ff_cold)
     - V
     - extracted blocks
   * - Thin-device gate-source peak
     - 0 dBm available drive
     - 1.08 (ff_hot)
     - 1.22
     - 1.23 (ss_cold)
     - V
     - extracted blocks

.. characteristics 5dbm end

.. image:: plots/output_power_5dbm.png
   :width: 640

.. image:: plots/drain_efficiency_5dbm.png
   :width: 640

.. image:: plots/quiescent_current_5dbm.png
   :width: 640

Coils
-----

Every coil is placed outside the drawn core and is stated, bought and modelled by its inductance and Q at
2.45 GHz together with its least self-resonance. The rows at the pads use the specification's coil, an inductor
with a series resistor for Q of 15. The integration environment gives each coil its self-resonance at
2.5 times the carrier while it keeps that inductance and Q at 2.45 GHz.

.. list-table::
   :header-rows: 1

   * - Coil
     - Inductance at 2.45 GHz
     - Q at 2.45 GHz
     - Least self-resonance
   * - Splitter arms (two)
     - 11.3 nH
     - at least 15
     - 6.12 GHz
   * - Combiner arms (two)
     - 11.0 nH
     - at least 15
     - 6.12 GHz
   * - Feed coil
     - 8.28 nH
     - at least 15
     - 6.12 GHz

The least self-resonance comes from ``make coil-study`` of 2026-12-22 (doc/corners.rst): with every coil held
at its carrier inductance and Q, every row holds at tt, ss_hot, ss_cold_plow, ff_hot and sf_hot_high from
2.5 times the carrier up, and at twice the carrier die-level K and K at the ground window's edges fall below 1.
Note that the requirement is on the inductance measured at 2.45 GHz. A coil of 11.0 nH design inductance that
resonates at 6.12 GHz reads 13.1 nH at the carrier, and detunes the network. A kit spiral of this size carries
about 205 fF and resonates near 3.3 GHz, so the kit's on-die spirals do not meet the requirement as they are.

Sign-off status
---------------

The macro is judged by ``signoff``, the project's sign-off command, in five configurations: the two modes on
the whole PA, and each drawn block on its own. All five ended SIGNOFF PASS in ``.ci/run`` on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Check
     - Result
   * - signoff/pa.toml
     - lock
     - pass: both limits files equal their locked copies
   * - 
     - spec
     - pass: 14 of 14 rows at every corner and every mismatch sample
   * - 
     - goals
     - pass: 25 of 25 (odd-mode decay and margin, device stress, trim law, gain peak, K through the stated
       and chip-scale packages and at the window's edges, gain through the package, P1dB and drain efficiency
       in the integration environment, and the ten power-down rows)
   * - 
     - faults
     - pass: riso_removed caught by odd_loop_gain (0.962 at ss_cold_plow, every corner outside);
       combiner_arm_decimal caught by odd_loop_gain (0.881 at ss_cold_plow, every corner outside)
   * - 
     - logic, liberty, arcs, reference
     - not applicable: the macro has no logic and no timing arcs
   * - signoff/pa_core.toml
     - lock, drc, lvs, pex
     - pass: DRC clean in the kit's KLayout deck and in Magic's full rules; LVS matches the schematic
   * - 
     - spec
     - pass: odd_loop_gain_core 0.442 at ss_hot on the extraction
   * - 
     - faults
     - pass: layout_vcas_on_drain (the VCAS tap under the drain plate) caught by LVS
   * - signoff/pa_driver.toml
     - lock, drc, lvs, pex
     - pass: DRC clean in the kit's KLayout deck and in Magic's full rules; LVS matches the schematic
   * - 
     - spec
     - pass: driver_stability_drawn 75.3 degrees at ss_hot on the extraction
   * - signoff/pa_bias.toml
     - lock, drc, lvs, pex
     - pass: DRC clean in the kit's KLayout deck and in Magic's full rules; LVS matches the schematic
   * - 
     - spec
     - pass: iq_trimmed_drawn 1.33 % at ff_cold on the extraction
   * - 
     - faults
     - pass: layout_bias_msb_unit_open (one unit of the DAC's most significant bit off its track) caught by
       LVS
   * - signoff/pa_5dbm.toml
     - spec
     - pass: 31 of 31 rows of the 5 dBm mode, the ten power-down rows among them, at every corner (ss_hot_pahigh
       among them) and every mismatch sample, the three drawn blocks extracted
   * - 
     - faults
     - pass: match_5dbm_feed_decimal (the feed coil at a tenth) caught by gain_peak;
       enable_vb_pulldown_open (the VB pull-down left off its net) caught by off_current_typical (73.2 mA
       with EN low at tt)

Design targets that are tighter than the specification and are not met are recorded in the README with their
attempts: an odd-mode loop gain of 0.35 (0.442 at ss_hot), P1dB of 9 dBm at 3.0 V (8.63 dBm at ss_cold_plow
at the pads, 8.61 dBm in the package), drain efficiency of 22 % at 8 dBm (21.81 % at sf_hot_high), and the
window of ground inductance of 0.3 nH at two crossings in the last full package sweep, which ran before the
driver and the bias were drawn. Every limit of the specification and every project row is met, in both modes.
The 5 dBm mode meets its 18 % efficiency target at tt (20.37 %).
