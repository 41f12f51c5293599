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
