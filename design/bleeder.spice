* Boaquell leakage bleeder

.subckt boaquell_bleeder VIN VSS VOUT

* replica, 1/50 of the pass device, held off
xreplica bd VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=110 l=0.35 ad=31.9 as=31.9 pd=220.58 ps=220.58

* mirror of 1 to 75 sinks 1.5 times the pass device's own off current from VOUT
xdiode bd bd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink VOUT bd VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends boaquell_bleeder
