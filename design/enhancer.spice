* Boaquell PSR enhancer, feed-forward supply cancellation

.subckt boaquell_enhancer VIN VSS VFF VREF_PSR INJ_L PD PB

* high-pass
xcin VFF VHP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrin VHP VREF_PSR VSS sky130_fd_pr__res_high_po w=0.35 l=13

* tail, 6 uA when saturated
* It has only about 70 mV, so it runs in triode at 3.2 to 3.5 uA.
xtail ETAIL PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* degenerated pair, own well on the tail
* The VHP side sources straight into PD, the EA's PMOS mirror diode, and the VREF_PSR side goes
* into the EA's left diode load, whose mirror pulls the same DC current back out of PD. The
* reference device is 10 % wider because its drain sits about 0.5 V lower.
xrs_hp ETAIL es_hp VSS sky130_fd_pr__res_high_po w=0.35 l=5
xrs_ref ETAIL es_ref VSS sky130_fd_pr__res_high_po w=0.35 l=5
xhp PD VHP es_hp ETAIL sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16
xref INJ_L VREF_PSR es_ref ETAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=8 nf=2 ad=7.975 as=15.95 pd=55.58 ps=111.16

.ends boaquell_enhancer
