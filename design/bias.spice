* Boaquell bias and control

.subckt boaquell_bias VIN VSS IBIAS EN RANGE VREF VREF_EA VREF_PSR NB PB NCAS ENI ENB ON1 ON2 PARK2

* enable and range decode, VIN-referred inverters
xinv_en_p  ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_en_n  ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbuf_en_p  ENI ENB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_en_n  ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* FASTB = not (EN and RANGE)
xnand_pa FASTB RANGE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_pb FASTB ENI VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_na FASTB RANGE nand_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_nb nand_mid ENI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow slice controls
* A 1 Mohm and 3 pF low-pass delays slice 1 and the EA tail units by a few microseconds.
xr_on1 ENI ON1 VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xc_on1 ON1 VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xr_park2 FASTB PARK2 VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xc_park2 PARK2 VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* slices 2 to 4 ramp
* A switch changes over about 100 mV of its gate, so an RC edge releases three pass slices
* within a fraction of a microsecond. ON2 is instead charged by a few tenths of a microampere
* into 6 pF, which stretches each park and release over several microseconds, and it is reset
* while EN or VIN is low.
xramp_p ON2 FASTB ramp_p VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_ps ramp_p PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xramp_n ON2 FASTB ramp_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_ns ramp_n NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_on2 ON2 VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xreset_on2 ON2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_on2 ON2 vin_low VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IBIAS diode, held off while EN is low
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff_ibias IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS line filter
* The bench's IBIAS source couples VIN ripple into the diode, so the mirrored line is
* low-passed to VSS near 190 kHz before any mirror sees it.
xc_ibias IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xr_nb IBIAS NB VSS sky130_fd_pr__res_high_po w=0.35 l=180
xc_nb NB VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* PMOS line, referred and filtered to VIN
xref_n pb_raw NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_p pb_raw pb_raw VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_pb pb_raw PB VSS sky130_fd_pr__res_high_po w=0.35 l=180
xc_pb PB VIN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xoff_pb PB ENI VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate, one std-VT diode above the lvt cascode leaves 0.15 to 0.2 V on node X
xcas_p NCAS PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas_n NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_ncas NCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* soft start on VREF, reset while EN is low or VIN is low
xr_ss VREF VREF_EA VSS sky130_fd_pr__res_high_po w=0.35 l=2150
xc_ss VREF_EA VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xreset_ss VREF_EA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
* VREF charges the capacitor while VIN is still at zero, and vin_low only rises with VIN, so
* this switch is four times wider to empty 10 pF in the 2 to 3 us before VIN reaches the
* detector's level.
xlow_ss VREF_EA vin_low VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VIN level detector
* With EN tied to VIN the soft start runs out before VIN can carry the output, so the soft
* start and slices 2 to 4 are held until VIN exceeds an lvt PMOS VSG plus an lvt NMOS VGS,
* about 1.2 V at tt, 0.95 V at ff and 105 C and 1.44 V at ss and -40 C. Both legs take a
* twentieth of the bias lines (1/20 against the 4/4 diodes, about 50 nA each), and L = 20 um
* on the lvt pair puts the level there at that current.
xdet_d det_a det_a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdet_s det_a NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdet_n det_x det_a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdet_p det_x PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vin_low, high while VIN is below the level
xok_p vin_ok det_x VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_n vin_ok det_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xlow_p vin_low vin_ok VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_n vin_low vin_ok VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* enhancer bias, one pair VSG and about 0.15 V below VIN
* A diode at the pair's current density sets the level, so the enhancer's tail keeps 0.11 to
* 0.19 V and stays saturated, while its cascodes still clear PD at ff and 105 C. VREF_PSR is
* not quiet at 1 MHz. Cin's ripple current returns through its 12.8 pF, so the high-pass is
* Cin, Rin and this capacitor in series, and its size sets the injection's lead with Rin.
xpsr_d psr_a psr_a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
xpsr_r psr_a psr_b VSS sky130_fd_pr__res_high_po w=0.35 l=110
xpsr_n psr_b NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_psr psr_b VREF_PSR VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xc_psr VREF_PSR VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* wire loads (estimates)
cw_nb NB VSS 5f
cw_pb PB VSS 5f
.ends boaquell_bias
