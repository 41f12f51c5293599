* hydracell_pa mode parameters, 8 dBm mode (the main mode)

* A configuration includes its mode's file through [spice] include, so every simulation reads it in its header.
* pa_iref is the reference current into the IREF pin: the specification's 100 uA (hydracell/modes.py holds the
* same figure, and a test compares them).
.param pa_iref = 100u
