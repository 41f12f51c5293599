.subckt pa_core G1 G2 VB VCAS D1 D2 VSS
X15 G1 VB VSS sky130_fd_pr__res_high_po_5p73 l=1.36
X231 D1 D2 VSS sky130_fd_pr__res_high_po w=2 l=1.2
.ends pa_core
