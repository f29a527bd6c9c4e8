* Boaquell leakage bleeder

.subckt boaquell_bleeder VIN VSS VOUT FAST_ON

* replica, 1/50 of the pass device, held off
xreplica bd VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=110 l=0.35 ad=31.9 as=31.9 pd=220.58 ps=220.58

* sink, 1 to 40 in both ranges and 1 to 75 in the fast range
* The pass gate stops a few tens of millivolts short of VIN at light load, where four active
* slices leak about twice their off current at ff and 105 C, and one slice with three parked ones
* about 1.3 times. Switching the fast-range part keeps the low-power quiescent current in budget.
xdiode bd bd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink VOUT bd VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsink_fast sink_fast bd VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58
xswitch_fast VOUT FAST_ON sink_fast VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends boaquell_bleeder
