* Boaquell pass slice

.subckt boaquell_pass VIN VG VOUT
* 1375 um in 50 fingers, a quarter of 5.5 mm
* lvt because pfet_01v8 would need about 0.7 m for 20 mA at ss, -40 C and VSG = 0.8 V.
xpass VOUT VG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1375 l=0.35 nf=50 ad=199.4 as=199.4 pd=1389.5 ps=1389.5
.ends boaquell_pass
