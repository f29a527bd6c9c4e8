* Boaquell error amplifier, symmetrical OTA with cascoded pull-down

.subckt boaquell_ea VIN VSS INP INN VB VOUT INJ_L INJ_R PB NCAS ENI PARK2 PD

* tail, 4 x 1 uA, two units parked in the low-power range
* The low-power range keeps 2 uA, not 1 uA, so that the input pair's gm holds down the offset
* that the enhancer's currents at PD leave.
xtail1 TAIL PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 TAIL PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 TAIL PB tail_s3 VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 TAIL PB tail_s4 VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw3 tail_s3 PARK2 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw4 tail_s4 PARK2 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, own well on TAIL, 100 um2 each for about 1.1 mV of sigma
xin_p INJ_L INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin_n INJ_R INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58

* diode loads
* The left load and its mirror set the current into PD, so they are drawn larger for matching.
xload_l INJ_L INJ_L VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=7.5 ad=2.18 as=2.18 pd=15.58 ps=15.58
xload_r INJ_R INJ_R VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* left side to the PMOS pull-up, ratio 2
* The left leg is cascoded like the right one, so both NMOS mirrors see the same VDS.
xcasc_l PD NCAS XL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir_l XL INJ_L VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=7.5 ad=2.18 as=2.18 pd=15.58 ps=15.58
* The enhancer injects at PD, so the mirror is kept short to hold the PD pole near 10 MHz
* with 1 uA in the diode. Its W/L still lets VB rise to about 0.1 V below VIN.
xpd PD PD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpu VB PD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* right side to the cascoded pull-down, ratio 2
xmir_r X INJ_R VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasc VB NCAS X VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* compensation
* Cc into the cascode source closes a fast local loop through the buffer, and R1-C1 to
* VIN holds VB still against the supply while setting most of its capacitance.
* C1 of about 15 pF buys the margin that the larger pass gate costs, and the enhancer
* makes up the loop gain that it takes from the supply rejection.
* Above the current-buffer pole the local loop's gain is the cascode's gm times R1, so with
* a plain current-source load, cold and at 8 to 14 mA, it crosses over close to the gate
* and output poles. R1 of 10.5 squares keeps that crossover low enough for 45 degrees at
* the five corners and with the passives high at tt and at ss, 1.95 V, 105 C. Less R1
* costs supply rejection at ff_hot_1v6 and margin at light load in the low-power range;
* Cc of 75 um square (about 11.3 pF) gives back loop gain at 1 MHz, and C1 of 86.5 um square
* the low-power margin. At 1.95 V and -40 C such a load still sees less than 45 degrees
* (note: Phase margin with a current-source load).
xcc VOUT X sky130_fd_pr__cap_mim_m3_1 w=75 l=75
xr1 VB vb_c1 VSS sky130_fd_pr__res_high_po w=1 l=10.5
xc1 VIN vb_c1 sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5

* VB to VIN while disabled
xoff_vb VB ENI VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads (estimates)
cw_x X VSS 5f
cw_inj_l INJ_L VSS 5f
cw_inj_r INJ_R VSS 5f
.ends boaquell_ea
