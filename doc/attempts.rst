Attempts on missed limits
=========================

Each attempt names what was changed, the figure it gave and the run that made it. All runs are on schematic
netlists, made with ``signoff sim signoff/pa.toml BENCH --corner CORNERS`` in the first-cut work on 2026-12-21.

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
