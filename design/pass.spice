* Boaquell pass slice

.subckt boaquell_pass VIN VG VOUT
* 1750 um in 70 fingers, a quarter of 7 mm
* lvt because pfet_01v8 would need about 0.7 m for 20 mA at ss, -40 C and VSG = 0.8 V.
* L = 0.4 um cuts the gds by about a fifth and the off current by more than half against
* L = 0.35 um, and keeps the gate at 0.83 V at 20 mA when slow, cold and at 1.6 V.
xpass VOUT VG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1750 l=0.4 nf=70 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
.ends boaquell_pass
