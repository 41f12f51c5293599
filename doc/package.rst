Package
=======

The macro is stable with the package below, where each pin reaches the board through its own bond wire and
lead. The RF source and the 50 ohm load return to the board ground, and the two ground pins reach it through
their own wires. VSS returns the driver and the splitter, and VSSPA the two cells, their bias, the combiner and
the match. The two grounds must not be joined on the die, because a shared ground wire puts the output
current's return into the input loop.

.. list-table::
   :header-rows: 1

   * - Pin
     - Inductance
     - Resistance
     - Range over which K stays above 1.5
   * - VDDPA
     - 1 nH
     - 50 mohm
     - 0.5 to 2 nH
   * - VDDD
     - 1 nH
     - 50 mohm
     - 0.5 to 2 nH
   * - VSS
     - 0.2 nH
     - 10 mohm
     - 0.1 to 0.3 nH
   * - VSSPA
     - 0.2 nH
     - 10 mohm
     - 0.1 to 0.3 nH
   * - RFIN, RFOUT
     - 1 nH
     - 50 mohm
     - K hardly depends on them
   * - IREF, TRIM4 to TRIM0
     - 1 nH
     - 50 mohm
     -

A supply or signal pin is about 1 mm of bond wire and lead. A ground pin of 0.2 nH needs short down-bonds to
an exposed pad, or several wires in parallel. The range of each row was checked with the other pins at their
stated values, and both supply pins or both ground pins were moved together. Each ground pin must stay at or
below 0.3 nH. At 0.4 nH least K falls to 1.13 (ss_hot, 3.1 GHz), which still holds but leaves little margin.
A wire on RFIN or RFOUT is a series element at a port, which leaves K unchanged but for its small loss (least
K 1.86 without the RF, IREF and trim wires, 1.87 with them), and moves only the gain and the match.

On-chip damping
---------------

.. list-table::
   :header-rows: 1

   * - Block
     - Element
     - Value
     - Purpose
   * - pa_match
     - RSNUB in series with C4, VDDPA to VSSPA
     - 6.7 ohm, 20 pF
     - damps the 29 pF VDDPA decoupling against the supply and ground wires, which ring near 0.9 GHz
   * - pa_bias
     - RDAMP in series with CDAMP, VDDD to VSSPA
     - 48 ohm, 10.9 pF
     - returns the driver's pull-up to the cells' ground through a resistance, which absorbs the path from the
       bounce of VSSPA back into the driver near 2.9 GHz

The resistors are res_high_po strips of W 5.73 um and the capacitors cap_mim_m3_1 units of 30 by 30 um, 17 units
in all (15,300 um2). Neither damper carries DC current. The die-level benches tie both grounds together and
feed ideal supplies, so both dampers sit across ideal sources there, and the die-level rows do not see them.

Figures with the stated package
-------------------------------

From ``signoff sim signoff/pa.toml sparam_package --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_cold_plow -j 3``
on 2026-12-21, on the drawn core's extraction with every other block on its schematic. Gain is the
transducer gain at 2.45 GHz between 50 ohm ports on the board, and least K is taken over 0.1 to 10 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - S11 (dB)
     - Least K
     - Where (GHz)
   * - tt
     - 24.60
     - -8.00
     - 2.12
     - 10
   * - ss_hot
     - 22.70
     - -5.53
     - 1.94
     - 10
   * - ss_cold
     - 23.73
     - -5.60
     - 1.87
     - 10
   * - ff_cold
     - 25.26
     - -10.44
     - 2.37
     - 10
   * - ff_hot
     - 22.73
     - -8.85
     - 2.32
     - 10
   * - ss_cold_plow
     - 22.09
     - -7.37
     - 1.91
     - 10

At 10 GHz RFIN and RFOUT couple passively through the wires and the damper (S21 and S12 both near -18 dB at
ss_cold), so K there reads the loss of that path. A sweep of the same bench to 30 GHz on a copy of the project
read least K of 1.59 above 10 GHz (ss_cold, 29.9 GHz). The project rows k_factor_package (goal: above 1) and
gain_package (at least 10 dB) in ``signoff/pa.toml`` hold these figures at every corner.

The ranges were run with the same command and ``--at``:

.. list-table::
   :header-rows: 1

   * - Change from the stated package
     - Least K over the six corners
     - Run option
   * - Supply pins 0.5 nH
     - 1.69 (ss_hot, 2.85 GHz)
     - ``--at l_supply=0.5n,2n``
   * - Supply pins 2 nH
     - 1.56 (ss_cold, 10 GHz)
     - the same
   * - Ground pins 0.1 nH
     - 2.01 (ss_cold, 10 GHz)
     - ``--at l_ground=0.1n,0.3n,0.4n``
   * - Ground pins 0.3 nH
     - 1.56 (ss_hot, 3.09 GHz)
     - the same
   * - Ground pins 0.4 nH
     - 1.13 (ss_hot, 3.09 GHz)
     - the same
   * - Every wire resistance 1 uohm
     - 1.81 (ss_cold, 10 GHz)
     - ``--at r_supply=1u --at r_ground=1u --at r_signal=1u``
   * - RF, IREF and trim wires 1 pH
     - 1.86 (ss_cold, 10 GHz); gain 20.79 to 23.92 dB
     - ``--at l_signal=1p``

The bench holds no mutual inductance between wires and no board decoupling. Each supply is an ideal source
behind 0.1 ohm at the board end of its wire.
