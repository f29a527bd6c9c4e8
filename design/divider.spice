* Boaquell feedback divider

.subckt boaquell_divider VOUT FB VSS

* two 600 kohm strings of res_high_po
xtop VOUT FB VSS sky130_fd_pr__res_high_po w=0.35 l=640
xbot FB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=640

* feed-forward, matched by the FB node's own load to keep the ratio flat
xcff VOUT FB sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcfb FB VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends boaquell_divider
