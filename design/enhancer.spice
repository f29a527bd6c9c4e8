* Boaquell PSR enhancer, feed-forward supply cancellation

.subckt boaquell_enhancer VIN VSS VFF VREF_PSR INJ_L PD PE

* high-pass
* Cin, Rin and the 5 pF on VREF_PSR in series set a time constant of about 40 ns, so the
* injection leads VIN by about 75 degrees at 1 MHz, close to what the R1-C1 branch at VB draws.
xcin VFF VHP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrin VHP VREF_PSR VSS sky130_fd_pr__res_high_po w=0.35 l=19.5

* tail, 11 times the constant-gm reference, about 3.4 uA at tt
xtail ETAIL PE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=44 l=4 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16

* degenerated pair, own well on the tail
* The VHP side sources straight into PD, the EA's PMOS mirror diode, and the VREF_PSR side goes
* into the EA's left diode load, whose mirror pulls the same DC current back out of PD. The
* reference device is 10 % wider because its drain sits about 0.5 V lower.
* L = 4 um keeps the gate load on VHP small enough for the phase at 1 MHz.
xrs_hp ETAIL es_hp VSS sky130_fd_pr__res_high_po w=0.35 l=5
xrs_ref ETAIL es_ref VSS sky130_fd_pr__res_high_po w=0.35 l=5
xhp PD VHP es_hp ETAIL sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=2 ad=3.625 as=3.625 pd=26.16 ps=26.16
xref INJ_L VREF_PSR es_ref ETAIL sky130_fd_pr__pfet_01v8_lvt w=27.5 l=4 nf=2 ad=3.99 as=3.99 pd=28.66 ps=28.66

.ends boaquell_enhancer
