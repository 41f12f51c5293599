# Riso, equal to xriso in spice/pa_core.spice
set riso_w 2.0
set riso_l 1.2
