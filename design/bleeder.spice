* Boaquell leakage bleeder and disabled-output pull-down

.subckt boaquell_bleeder VIN VSS VOUT FAST_ON ENB

* replica, a tenth of the pass device, held off
xreplica bd VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=700 l=0.4 nf=28 ad=101.5 as=101.5 pd=708.1 ps=708.1

* sink, 1 to 16 in both ranges and another 1 to 120 in the fast range
* The replica runs at a larger VSD than the pass device, so it leaks about twice as much per
* micrometre and the sink comes to several times the pass off current. The pass gate must then
* stay well clear of VIN at light load at ff and 105 C. Switching most of it with the range
* keeps the low-power quiescent current in budget.
xdiode bd bd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink VOUT bd VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsink_fast sink_fast bd VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xswitch_fast VOUT FAST_ON sink_fast VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output pull-down while disabled
* The pass device still leaks with its gate at VIN, up to about half a milliampere at ff and
* 105 C, so the bleeder alone cannot hold the disabled output near ground.
xdisable VOUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends boaquell_bleeder
