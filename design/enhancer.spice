* Boaquell PSR enhancer, feed-forward supply cancellation

.subckt boaquell_enhancer VIN VSS VFF VREF_PSR PD PB VOUT ON1 GMREF

* high-pass
* Rin is short so that Cin's current, and the pair's input across Rin, lags a pure
* derivative of VIN by only 10 to 19 degrees at 1 MHz over the corners.
xcin VFF VHP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrin VHP VREF_PSR VSS sky130_fd_pr__res_high_po w=0.35 l=10

* constant-gm reference, about 0.1 uA a branch
* The K = 8 device and GMREF's resistor set gm to a fraction of 1/R in weak inversion, so the
* pair's gm times Rin is a ratio of like resistors and holds over temperature and the poly corners.
xref_d pg pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_k rkc pg GMREF GMREF sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xref_kc ng VREF_PSR rkc rkc sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrb VIN GMREF VSS sky130_fd_pr__res_high_po w=0.35 l=1024
xref_n1 pg ng nsrc VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_n2 ng ng nsrc VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_pg pg VIN sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* off while ON1 is low
xref_on nsrc ON1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_off pg ON1 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* su is high while the reference carries nothing and pulls pg down; once ng rises it is held
* near VSS, and the PB branch costs 20 to 30 nA.
xsu_p su PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu_n su ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu pg su nsrc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VIN - VOUT sense
* xk2 and xk1 match at about the same current, so ks sits at VOUT and xk1 carries
* (VIN - VOUT) / R with no threshold in it, 0.13 to 0.17 uA at 1.6 V and 0.24 to 0.30 uA at 1.95 V.
xk2 g2 g2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2_bias g2 ng nsrc VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1 k1d g2 ks ks sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrk VIN ks VSS sky130_fd_pr__res_high_po w=0.35 l=2530
xk_switch kd ON1 k1d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk_diode kd kd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, three reference currents less the sensed current, times 17
* The sensed part is a fixed voltage over a resistor while the reference is PTAT, so the tail
* falls more steeply with VIN when cold; that is what the null current at 1.95 V and -40 C asks.
xcopy pcopy pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xcopy_cascode nt VREF_PSR pcopy pcopy sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk_mirror nt kd VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnt nt nt nsrc VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_mirror td nt nsrc VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtd td td VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_tg td tg VSS sky130_fd_pr__res_high_po w=0.35 l=1070
xc_tg tg VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtail ETAIL tg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=138.4 l=2 nf=8 ad=20.07 as=25.08 pd=140.7 ps=175.9

* pair, own well on the tail
* The source resistors are about 2 kohm against some 40 kohm of 1/gm, so the pair is barely
* degenerated. L = 2 um keeps the pair's gate load on VHP small; at L = 8 um the injection
* came 20 to 30 degrees late at ff, 105 C. The reference device is 3 % narrower to balance
* the two sides.
xrs_hp ETAIL es_hp VSS sky130_fd_pr__res_high_po w=0.35 l=1.5
xrs_ref ETAIL es_ref VSS sky130_fd_pr__res_high_po w=0.35 l=1.5
xhp ech VHP es_hp ETAIL sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
xref ec VREF_PSR es_ref ETAIL sky130_fd_pr__pfet_01v8_lvt w=24.25 l=2 nf=2 ad=3.516 as=7.032 pd=24.83 ps=49.66

* cascodes, both gates on VREF_PSR
* Both pair devices then see the same VSD, which does not move with VIN. The wide cascodes
* leave the VHP side about 0.1 V above PD at ff, 105 C, where PD is only 0.43 V below VIN.
xcasc_hp PD VREF_PSR ech ech sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcasc_ref ed VREF_PSR ec ec sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* reference side out of PD
* The 100 kohm source resistors set the mirror ratio and hold em's current against PD's
* voltage, so the small, fast devices add little offset.
xed ed ed eds VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd_ed eds VSS VSS sky130_fd_pr__res_high_po w=0.35 l=107
xem PD ed ems VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd_em ems VSS VSS sky130_fd_pr__res_high_po w=0.35 l=107

.ends boaquell_enhancer
