* Boaquell output capacitor, 100 pF of cap_mim_m3_1

.subckt boaquell_outcap VOUT VSS
* ten 10 pF units
xc1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc7 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc8 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc9 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc10 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
.ends boaquell_outcap
