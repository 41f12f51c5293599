* hydracell_pa mode parameters, 5 dBm mode

* signoff/pa_5dbm.toml includes this file through [spice] include, so every simulation reads it in its header.
* pa_iref is the reference current into the IREF pin: 100 uA scaled by the mode's quiescent current over 6 mA,
* which keeps the trim DAC's midscale on the mode's target (hydracell/modes.py holds the same figure, and a test
* compares them).
.param pa_iref = 58.333u
