* Boaquell buffer slice, PMOS source follower with its pull-up

.subckt boaquell_buffer VIN VSS VB VG PB ON

* pull-up, 9 uA from the 1 uA line
xpull VG PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=36 l=4 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9

* follower, own well on VG
* 9 uA keeps the gate-node pole above 5 MHz at 105 C with a quarter of the pass gate.
* The width keeps it in weak inversion, so its VSG leaves VB above the EA's cascode at ss,
* -40 C, 1.6 V and 20 mA.
xfollow fd VB VG VG sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=12 ad=13.05 as=15.225 pd=93.48 ps=109.06
xon fd ON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* park, pulls the pass gate to VIN as ON falls
xpark VG ON VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends boaquell_buffer
