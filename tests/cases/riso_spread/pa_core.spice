* pa_core, the drawn block
.subckt pa_core G1 G2 VB VCAS D1 D2 VSS

* CELLS
* upper cell, drives combiner arm 1
xcell1 G1 VB VCAS D1 VSS pa_cell
* lower cell, mirror image of xcell1 about the axis
xcell2 G2 VB VCAS D2 VSS pa_cell

* ISOLATION
* About 395 ohm at tt. The odd mode is damped more the lower Riso is; below this the odd-mode
* loop gain against the 450 ohm reference rises again at ff. On the axis, it carries only the odd mode.
xriso D1 D2 VSS sky130_fd_pr__res_high_po W=2 L=1.2

.ends pa_core
