* Boaquell PSR enhancer, feed-forward supply cancellation

.subckt boaquell_enhancer VIN VSS VFF VREF_PSR INJ_L INJ_R PB

* high-pass
* Cin is five times the pair's gate load, so that load does not pull the corner below 2 MHz.
xcin VFF VHP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrin VHP VREF_PSR VSS sky130_fd_pr__res_high_po w=0.35 l=16

* tail 2.25 uA
xtail ETAIL PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=9 l=4 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16

* degenerated pair, own well on the tail
* The source resistors are light (about 5 kohm against a 1/gm near 25 kohm), so the gain
* still follows gm over the corners.
xrs_hp ETAIL es_hp VSS sky130_fd_pr__res_high_po w=0.35 l=5
xrs_ref ETAIL es_ref VSS sky130_fd_pr__res_high_po w=0.35 l=5
xhp INJ_R VHP es_hp ETAIL sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=4 ad=3.625 as=5.4375 pd=26.16 ps=39.24
xref INJ_L VREF_PSR es_ref ETAIL sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=4 ad=3.625 as=5.4375 pd=26.16 ps=39.24

.ends boaquell_enhancer
