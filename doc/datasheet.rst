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
lumped Wilkinson-type combiner whose two quarter-wave arms turn the 46 ohm at OUTC into a 450 ohm load line at
each drain. The match feeds VDDPA to the drains through a coil and blocks the DC to RFOUT.

Two paralleled cells can oscillate in the odd mode, in the loop through their shared split and combine nodes,
while a K-factor check sees only the even mode. A poly isolation resistor Riso (about 395 ohm) across the two
drains damps that loop, and the odd-mode loop gain shows it (see Stability below).

A bias mirror sets the cells' gate bias VB from a 100 uA reference current. Its output is a scaled replica of a
whole cell, cascode included, so the quiescent current follows the cells over temperature. A 5-bit binary DAC
on the static pins TRIM4 to TRIM0 trims the current by about -40 to +38 % of its value at code 16. VCAS comes
from VDDD. The macro has no logic.

::

          VDDD (1.62 to 1.98 V)                                 VDDPA (3.0 to 3.6 V)
            |                                                          |
 RFIN --[C]-+-[inverter]--[splitter]--G1--[cell 1]--D1--[combiner]--OUTC--[match]-- RFOUT
            (Rf self-bias)    | Riso_s   |           | Riso |          (feed coil, DC block)
                              +------G2--[cell 2]--D2--+
 IREF, TRIM4..TRIM0 --[bias mirror, 5-bit DAC, cell replica]-- VB (gates, through 150 ohm), VCAS (from VDDD)

The two cells and Riso form the drawn core, pa_core, 17,413 um2, drawn in Magic as mirror images about their
common axis.

.. image:: pa_core_layout.png
   :width: 480

Pins
----

PACKAGE_PINS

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
     - peak cascode Vds STRESS_VDS V and Vdg STRESS_VDG V (kit limit 10.5 V) at 0 dBm drive
   * - VDDD
     - 1.98 V
     - peak thin-device Vds STRESS_THIN_VDS V and Vgs STRESS_THIN_VGS V (kit limit 1.95 V) at 0 dBm drive
   * - Available drive at RFIN
     - 0 dBm
     - the same runs
   * - Temperature
     - -20 to 85 C
     - every row

Electrical characteristics
--------------------------

Every figure below is from STATUS_RUN. "extracted core" means transistors, with pa_core from its Magic
extraction (capacitance only, finger arrays merged) and every other block on its schematic with estimated wire
loads. "model" means the envelope model, whose tables come from block transients at the same corner. Min and
max are taken over the five corners of the specification (tt, ss_hot, ss_cold, ff_cold, ff_hot), the added
corner ss_cold_plow (ss_cold with the passives low) and, where named, the mismatch samples; typ is tt. The
corner or sample that gives each extreme is in parentheses.

.. include:: characteristics.rst

The specification's limits are: output P1dB at least 8 dBm; drain efficiency at 8 dBm at least 20 %; supply
power at 8 dBm at most 60 mW at tt; small-signal gain at least 10 dB; K above 1 and odd-mode loop gain below
0.5 from 0.1 to 10 GHz; quiescent current within 6 % of 6 mA after trim, with mismatch; model within 0.5 dB of
the transistors at P1dB, at tt; third harmonic at or below -30 dBc (a stretch row).

.. image:: plots/output_power.png
   :width: 560

The curves are the model and the points are transistor transients of the whole PA at the same corner. The
model's output at its own P1dB drive lies within MODEL_ERROR_MAX dB of the transistors at every corner. Where the
gain falls slowly with drive, that small error moves the drive at which 1 dB is reached, so the model's P1dB
can differ from the transistors' by more (MODEL_P1DB_DIFF). The P1dB rows use the transistors' figure.

.. image:: plots/drain_efficiency.png
   :width: 560

.. image:: plots/s_parameters.png
   :width: 560

Envelope model
--------------

``hydracell/model.py`` holds two cascaded AM-AM/AM-PM tables. The first maps the wave incident at RFIN to the
gate voltage, with the driver and splitter loaded by the core. The second maps the gate voltage to the voltage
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
readings from 4.093 to 10.654 mA, the range in which code 31 or code 0 brings the current within 6 % of 6 mA,
and refuses a missing, non-numeric, non-finite or out-of-window reading with a one-line error and exit status 1.
Given no argument it reads a lot, one reading a line, from standard input. The dac_law bench holds the DAC to
the law within TRIM_LAW_DEPARTURE % over the 32 codes at every corner.

.. image:: plots/quiescent_current.png
   :width: 560

Stability
---------

The even mode is judged by Rollett's K from the S-parameters between RFIN and RFOUT. The odd mode is judged by
the wave loop gain at the core's pins G1 and D1 under an antiphase injection, against the splitter's and the
combiner's port impedances (150 and 450 ohm), at trim codes 16 and 31. Its figure is the loop gain wherever
its phase crosses zero from 0.1 to 10 GHz, and the phase margin of Z_network / Z_core where their magnitudes
meet is printed beside it, since it needs no reference.

ODD_PROOF

.. image:: plots/odd_loop_gain.png
   :width: 560

Package
-------

PACKAGE_SECTION

Coils
-----

Every coil is an inductor with a series resistor for Q of 15 at 2.45 GHz, placed outside the drawn core: the
combiner arms (13.2 nH), the splitter arms (11.3 nH) and the feed coil (7.19 nH). The rows hold for such coils
whose self-resonance lies well above the third harmonic. A kit spiral of that size has about 205 fF across its
winding and resonates near 3.5 GHz, and with that capacitance on every coil the gain falls to 7.9 to 8.5 dB at
ss_hot and ff_hot and the output saturates near 1 to 3 dBm (doc/corners.rst, coil self-capacitance).

Sign-off status
---------------

SIGNOFF_STATUS
