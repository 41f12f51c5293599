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
