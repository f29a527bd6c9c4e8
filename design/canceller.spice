* Boaquell output-side supply canceller

.subckt boaquell_canceller VIN VSS VFF VOUT VG1 FAST

* replica of pass slice 1 at 1 to 250, so the sink's bias follows the load
xreplica bias VG1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=7 l=0.4 ad=2.03 as=2.03 pd=14.58 ps=14.58
xdiode bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* knee in the fast range
* Up to about a tenth of full load most of the replica's current goes into xknee rather than
* the diode, so the sink stays nearly off there. Without it the sink over-cancels at light load,
* because its gm per ampere rises towards weak inversion much faster than the pass device's gds.
xknee bias knee VSS sky130_fd_pr__res_high_po w=0.35 l=173
xknee_switch knee FAST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VIN's ripple onto the sink gate, about 30 kHz corner
* xff's top plate is the gate, so its bottom plate takes the coupling to the pass array under it.
xbias_res bias gate VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xff gate VFF sky130_fd_pr__cap_mim_m3_2 w=125 l=20

* sink, 5 to 1 in both ranges and another 60 to 1 in the fast range
* The fast sink's gate lags by about 10 degrees at 1 MHz through xlag, which cancels the
* quadrature part of the ripple that the enhancer's late injection leaves in the fast range.
* The switch sits in the source because its gate is only at VIN and a drain-side switch would
* not turn on at 1.6 V.
xsink VOUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xlag gate gate_fast VSS sky130_fd_pr__res_high_po w=0.35 l=60
xsink_fast VOUT gate_fast sink_fast VSS sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=30 ad=87 as=92.8 pd=608.7 ps=649.28
xswitch_fast sink_fast FAST VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
.ends boaquell_canceller
